# Review findings and what covers them

The plan of MOSH was reviewed before any circuit existed (findings DR-1 to DR-13 of the
design review of the plan, and SR-1 of a second reading). This table names, for each
finding, the bench, row or test that shows its fix, and where it stands now. "Covered" means the bench runs in `make test` at
every corner and its row is judged; "later" names the step of the plan that brings it.

| finding | what it was | covered by | status |
|---|---|---|---|
| DR-1 | AC decks linearise a dead amplifier (SUMx and CMC float in hold) | `benches/loop.sp`: 1 TH fixtures hold SUMx at VCMI and each Cc at VCM - VBCM; it prints the output common mode, the smallest saturation margin and the low-frequency loop sign, and no figure when a device is out of saturation | covered |
| DR-2 | transients start from an arbitrary common-mode charge | Cr/(Cr+Cc) >= 0.3 in `mosh_cmfb`; every transient bench starts from `.ic` OUTP = OUTN = VCM, warms up 12 periods and prints no figure when the output common mode moved more than 1 mV over the last warm-up period; row `startup` | covered |
| DR-3 | OTA sign unstated, flip could close a positive loop | `mosh_top` wires SUMP to the OTA's INN; the loop bench refuses a figure unless the loop is negative at low frequency; row `function_tt` | covered |
| DR-4 | order checks missed the complements | `mosh_clkgen` makes each complement from its own true phase; `benches/clock.sp` measures t_e and t_no by the DR-4 definitions; rows `early_gap`, `non_overlap`, `hold_window` | covered |
| DR-5 | the model's offset had no source | the error model takes its offset from a zero-input simulation of the sampler and OTA | later: the model step |
| DR-6 | regular-Vt transmission gates do not conduct at VCM at ss_cold | S1, S2, S4 of nfet_01v8_lvt and pfet_01v8_lvt; `benches/ron.sp` sweeps S1 over 0.6-1.2 V a side at every corner; rows `s1_ron_mean`, `s1_ron_variation`; row `sndr` waits for the model | covered, `sndr` later |
| DR-7 | a regular PMOS pair has no tail headroom at ss_cold | pfet_01v8_lvt pair; the loop bench's saturation margin at ss_cold; every row at ss_cold | covered |
| DR-8 | offset budget left out the PMOS sources and 1/beta | sizes in `mosh_ota` against the restated budget; row `offset_sigma` (30 fixed-seed samples at tt) | covered; the OTA's own offset split comes with the model |
| DR-9 | VCMI had no floor | VCMI from VCM by a ratio of diode units (three over one) in `mosh_bias`; `benches/sum.sp` rows `vcmi` and `sum_floor` at +-0.66 V | covered |
| DR-10 | common-mode loop judged in hold only | the loop bench prints `cm_pm_deg` in hold and in track, and row `cm_phase_margin` judges both | covered |
| DR-11 | OTA noise, slew and current did not add up | branch currents of 2 uA, tail 8 uA; row `settling` at ss_hot shows the slew; the noise figure comes with the model | covered for settling, noise later |
| DR-12 | the core did not fit with a full dummy ring | narrow capm dummies, core <= 130 x 100 um | later: the layout step |
| DR-13 | restart after a clock stop | the datasheet states the dummy samples after a stop, from a make target run at 125 C | later: the datasheet step |
| SR-1 | the held output is released as soon as CLK rises, so a SAR that samples on that edge loses charge into S4 | the interface rule in `mosh_top` and the README (the SAR's switch opens before CLK rises); `benches/clock.sp` prints `t_out_valid_ns` and `t_reset_ns`; row `output_valid` | covered |
