# MOSH

MOSH is a micropower, fully differential, flip-around track-and-hold for the input of a
10-bit SAR converter in an automotive sensor interface: 200 kS/s on SKY130, 1.62-1.98 V,
-40 to 125 C, under 25 uA. It samples at the bottom plate: the summing-node switches open
first, on an early phase, at a fixed common-mode voltage, and the input switches then open
onto a floating plate, so their signal-dependent charge never reaches the held sample.
Beside each input transmission gate a bootstrapped NMOS, whose gate follows the input at a
fixed drive, keeps the input switch's resistance low and flat at the low supply.

## Block diagram

```
                 +-------------+   VBP VBPC VBNC VBN    +-----------+
  IBIAS (1 uA) ->|  mosh_bias  |----------------------->|           |
  VCM (0.9 V) -->|             |--- VCMI (VCM ratio) -+  | mosh_ota  |
                 +-------------+--- VBCM ----+        |  | folded    |
                                             |        |  | cascode   |
        1 kOhm    +--------------------------|--------|--+           |
  VINP --/\/\-- INP -S1- BPP =Cs 3 pF= SUMP -|-S3-----+  | INN  OUTP |--+--> OUTP --||-- 2 pF SAR
                  |        \_______S2________|___________|___________|__/        (16 x 125 fF)
  VINN --/\/\-- INN -S1- BPN =Cs 3 pF= SUMN -|-S3-----+  | INP  OUTN |--+--> OUTN --||-- 2 pF SAR
                  | mosh_sampler   S4 shorts OUTP-OUTN |  | CMC       |
                  | S1 = gate + bootstrapped NMOS Msw  |  |           |
                  +--------------------------|--------+  +-----+-----+
                                             |                 |
                                       +-----+------+          |
                                       | mosh_cmfb  |----------+ CMC
                                       | Cc, Cr     |<--- OUTP, OUTN
                                       +------------+
  CLK --> mosh_clkgen --> PH1E (S3), PH1/PH1B (S1, Msw, S4, Cr across Cc), PH2/PH2B (S2, Cr refresh)
```

| phase | high during | drives | falls |
|---|---|---|---|
| PH1E | track | S3: SUMP, SUMN to VCMI | first, at CLK falling: the sampling instant |
| PH1, PH1B | track | S1 and Msw: INx to BPx; S4: OUTP to OUTN | after PH1E is low (t_e) |
| PH2, PH2B | hold | S2: BPx onto OUTx (the flip); Cb's bottom plate to VSS | at CLK rising, before PH1E rises (t_no) |

## Interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | one supply |
| INP, INN | in | VCM +- 0.3 V a side | differential input, +-0.6 V full scale, from a 1 kOhm source a side |
| OUTP, OUTN | out | VCM +- 0.3 V a side | held output into the SAR array (2 pF a side); valid while CLK is low |
| CLK | in | CMOS, 200 kHz, 50 % | high = track; falling edge = sampling instant |
| IBIAS | in | 1.0 uA | bias current, flowing in from the supply side |
| VCM | in | 0.9 V | common-mode reference of input and output |

The held output is released within a gate delay of CLK rising (S2 starts to open 0.51 ns
after CLK at ff_cold, and S4 starts to short the outputs 6.03 ns after it, in the whole run
of the Results), so the SAR's
sampling switch must be open before CLK rises. The clock bench prints both times
(`t_out_valid_ns`, `t_reset_ns`).

## Results

The table below is signoff's `spec/table.md` from the whole run named above it, at every
corner. Every transistor row simulates the sampling network, the OTA and the CMFB from the
extractions of their drawn layouts (capacitance), and the bias and clock generators from the
schematic with junction areas and estimated wire loads. It is copied in by `make results RUN="..."`
(scripts/readme_results.py) after a whole run. How the simulator tolerances were chosen is
in doc/accuracy.md.

<!-- results: begin -->
Whole run: `bash .ci/run` (`make test`: the Python tests, `make antenna`, `signoff run` on signoff/core.toml, ota.toml and cmfb.toml, then on signoff/mosh.toml) with an empty HOME on a clean clone of commit a883e80 beside the shared documents, 2026-12-25, 20 minutes (1221 s), exit 0: 168 Python tests passed, 0 antenna violations over 219 devices in the three drawn blocks, SIGNOFF PASS core, ota and cmfb (lock, LVS, pex, DRC, spec and, for the core and the OTA, the planted layout faults caught), SIGNOFF OPEN mosh (open: the row boot_stress, unmet at every corner, and the faults summing_switch_late and s1p_one_finger, not caught; all three on the pending list; the fault vbnc_three_units fails the sndr row, summing_switch_last fails function_tt and boot_plate_on_vss fails boot_vgs). Every corner, reltol 1e-5. Every transistor row simulates the sampling network (bootstrapped switches included), the OTA and the CMFB from the extractions of their drawn layouts (Magic, capacitance), and the bias and clock generators from the schematic with junction areas and estimated wire loads; signoff's status words say 'on the schematic' because those two blocks are. The sndr, range_sndr and noise rows come from the error model (doc/model.md), whose parameters are block simulations at the same corner; noise is an estimate from .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|held output - input\|, differential, at the end of the hold, for -0.6, 0 and +0.6 V differential through the 1 kOhm source into the 2 pF SAR load; two LSB of the 10-bit converter | at most 2.3 | 0.1363 | mV | tt | 0.1363 | 0.1363 | met on the schematic |
| the same held-output error at every corner | at most 2.3 | 0.1501 | mV | ff_cold | 0.1268 | 0.1501 | met on the schematic |
| \|held output - input\| of a +0.6 V differential input at the end of the hold that ends 100 us after the supply starts a 10 us ramp from 0 V, clock and bias current running from the start | at most 2.3 | 0.1505 | mV | ff_cold | 0.1274 | 0.1505 | met on the schematic |
| largest residual after a least-squares straight line through the held output at 17 DC levels evenly across +-0.6 V differential; transistors | at most 300 | 4.411 | uV | ss_hot | 0.1998 | 4.411 | met on the schematic |
| \|slope - 1\| of that straight line, in per cent, before trim; transistors | at most 0.2 | 0.02456 | % | ff_cold | 0.02082 | 0.02456 | met on the schematic |
| input-referred offset before trim (held differential output at zero input, divided by the gain), fixed-seed mismatch at the typical corner; transistors | at most 4 | 1.5865 | mV | tt, sigma of 30 samples | 1.5865 | 1.5865 | met on the schematic |
| \|error\| of the held differential output at the end of a 2.5 us hold after a full-scale step of the input (-0.6 to +0.6 V differential), against its final value in the same run; transistors | at most 0.6 | 0 | mV | tt | 0 | 0 | met on the schematic |
| phase margin of the OTA's differential loop in the hold configuration, with the sampling network, SAR load and CMFB capacitors; schematic with estimated wire loads | at least 55 | 85.643 | deg | ff_cold | 85.643 | 85.967 | met on the schematic |
| phase margin of the common-mode feedback loop, printed for the hold and for the track configuration, each value judged | at least 55 | 84.702 | deg | ff_cold | 84.702 | 87.626 | met on the schematic |
| average current from the supply over whole clock periods in steady operation, the 200 kS/s clock generator and the bias current included; transistors | at most 25 | 17.616 | uA | tt | 17.616 | 17.616 | met on the schematic |
| SNDR of a 0.6 V-peak differential sine near 95 kHz through the 1 kOhm source, sampled at 200 kS/s, from the error model with parameters from block simulations at the same corner; the worst corner binds | at least 60 | 71.75 | dB | ss_hot | 71.75 | 74.05 | met on the schematic |
| largest \|model held error - transistor held error\| over the 17 DC levels, held error being output minus input | at most 100 | 5.258 | uV | tt | 5.258 | 5.258 | met on the schematic |
| drift of the held differential output over a 2.5 us hold at 125 C, full-scale input; transistors | at most 0.3 | 2.5e-05 | mV | ff_cold temp=125 | 0 | 2.5e-05 | met on the schematic (stretch) |
| total sampled noise, rms differential, input-referred: kT/C and the OTA's noise in hold; an estimate from .noise, labelled as one | at most 120 | 111.46 | uV | ss_hot | 85.36 | 111.46 | met on the schematic (stretch) |
| output common mode in track, read against VCM: the VBCM replica keeps it within 30 mV | at most 30 | 7.0719 | mV | ff_cold | 1.861 | 7.0719 | met on the schematic |
| PH1E 10 % falling to the earlier of PH1 90 % falling and PH1B 10 % rising: the sampling order, both halves of S1 (DR-4) | at least 1, at most 15 | 2.416 | ns | ff_cold | 2.416 | 6.416 | met on the schematic |
| later of PH1 10 % / PH1B 90 % to the first of S2's gates starting to close (PH2B 90 % falling on the weak device, FLIP 10 % rising, FLIPB 90 % falling inside the sampler), and at the other edge from the last of S2's gates open to the first of PH1E, PH1 and PH1B starting to close (DR-4) | at least 1 | 2.44 | ns | ff_cold | 2.44 | 7.24 | met on the schematic |
| time S2 stays closed in one hold, from its weak device fully on (PH2B 10 % falling) to the first of its gates starting to open; the main device's share is printed beside it as hold_main_us | at least 2.45 | 2.4825 | us | ss_hot | 2.4825 | 2.4933 | met on the schematic |
| CLK 50 % rising to S2 starting to open (PH2B 10 % rising, FLIP 90 % falling or FLIPB 10 % rising, whichever is first): the held output is never released before CLK rises, so a SAR whose switch is open by then reads a settled sample (SR-1) | at least 0 | 0.51 | ns | ff_cold | 0.51 | 1.01 | met on the schematic |
| S1 on-resistance averaged over 0.6-1.2 V a side (DR-6) | at most 1000 | 118.32 | Ohm | ss_hot | 45.991 | 118.32 | met on the schematic |
| S1 on-resistance, peak to edge over 0.6-1.2 V a side, the term that sets tracking distortion (DR-6) | at most 800 | 11.743 | Ohm | ss_cold | 1.2916 | 11.743 | met on the schematic |
| S2 on-resistance, highest over 0.6-1.2 V: its pole with the bottom plate sits inside the hold loop | at most 10000 | 3852.9 | Ohm | ss_cold | 838.22 | 3852.9 | met on the schematic |
| S4 on-resistance at VCM: the output short that starts every hold from zero | at most 100000 | 22456 | Ohm | ss_cold | 4356.1 | 22456 | met on the schematic |
| the OTA's input common mode, made from VCM by a ratio (DR-9) | at least 0.42, at most 0.52 | 0.50125 | V | ss_cold | 0.50014 | 0.50125 | met on the schematic |
| lowest SUMP or SUMN over the hold, S1's release and the flip included, with +-0.66 V differential input, 10 % over the full scale (DR-9) | at least 150 | 239.88 | mV | ss_cold | 239.88 | 287.24 | met on the schematic |
| VCMI at fast devices, 1.62 V, 125 C, the row vcmi's limits (DR-9) | at least 0.42, at most 0.52 | 0.50036 | V | ff_cold temp=125 vdd=1.62 | 0.50036 | 0.50036 | met on the schematic |
| lowest VGS of the bootstrapped switch Msw over the last 2 us of track, gate to either side, at -0.66, 0 and +0.66 V differential, divided by VDD (BR-5) | at least 0.8 | 0.85151 | VDD | ff_cold | 0.85151 | 0.86105 | met on the schematic |
| largest \|VGS\|, \|VGD\| or \|VDS\| of Msw and every 1.8 V bootstrap transistor, both sides, over three whole periods at +-0.66 V with every clock edge, divided by VDD | at most 1 | 1.0117 | VDD | ss_cold | 1.009 | 1.0117 | missed on the schematic |
| largest \|VGS\|, \|VGD\| or \|VDS\| of the bootstrap's 5 V transistors (off stack's upper NMOS, charger PMOS), both sides, over the same periods, divided by their 5.5 V gate rating | at most 1 | 0.45903 | rating | ff_cold | 0.43281 | 0.45903 | met on the schematic |
| at each turn-off over the same periods, both sides: time from Msw's gate falling through its threshold above the lower of its two ends to PH2 rising through 10 %, so Msw is off before S2 puts the output on the bottom plate | at least 0 | 2.8572 | ns | ff_cold | 2.8572 | 7.9454 | met on the schematic |
| the sndr row's model SNDR with the tone at 0.8 V peak differential, the range at 1.62 V (BR-2, RG-1..RG-4) | at least 60 | 74.14 | dB | ss_hot amplitude=0.8 | 74.14 | 76.51 | met on the schematic |
| lowest SUMP or SUMN with +-0.88 V differential, 10 % over the range at 1.62 V (BR-2, RG-1) | at least 150 | 160.51 | mV | ss_cold vpk=0.88 | 160.51 | 211.32 | met on the schematic |
| smallest saturation margin of any OTA device with +-0.8 V differential held at the output in hold, the range at 1.62 V (BR-2, RG-2) | at least 50 | 52.499 | mV | ff_cold vpk=0.8 | 52.499 | 65.866 | met on the schematic |
| largest residual after the least-squares line through 17 DC levels, every one of 10 mismatch samples | at most 300 | 1.862 | uV | tt sample 1 | 0.9603 | 1.862 | met on the schematic |
| \|slope - 1\| of that line before trim, every one of 10 mismatch samples | at most 0.2 | 0.02487 | % | tt sample 7 | 0.01895 | 0.02487 | met on the schematic |
| output common mode in track against VCM, every one of 10 mismatch samples | at most 30 | 8.758 | mV | tt sample 3 | 1.9656 | 8.758 | met on the schematic |
<!-- results: end -->

Rows that are not met, and parts of the specification not built yet, are in
`signoff/pending`, which `make test` prints after the verdict.

## Using it

```
make sim        # the whole circuit at typical (function bench); BENCH=dc CORNER=ss_cold for another
make layout     # draws the sampling core, the OTA and the CMFB: build/gds/CELL.gds (layout/CELL.py)
make layout-mosh_ota   # one drawn block alone
make antenna    # Magic's antenna check on every drawn cell, which signoff does not run
make test       # Python tests, the blocks drawn, their antenna check, signoff/core.toml,
                # ota.toml, cmfb.toml and mosh.toml whole, then signoff/pending; fails on a
                # failed test, an antenna violation, SIGNOFF FAIL or ERROR
make pytest     # the Python tests alone (tests/test_fit.py, test_model.py, test_coupling.py)
make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.md)
make accuracy OPTIONS="reltol=1e-6" NAME=r1e-6 BENCH=dc CORNER=tt   # doc/accuracy.md
make sine       # the 95 kHz test tone through the whole circuit at tt, ss_cold, ss_hot (doc/sine.md)
make restart    # the first holds after a clock stop at 125 C (doc/restart.md)
make range      # the widest input peak at 1.62 V and what bounds it (doc/range.md)
make sim BENCH=model CORNER=ss_cold   # the error model at one corner; BENCH=agree at tt
```

The project needs the sign-off command `signoff` (`signoff help`), ngspice, Magic, netgen,
KLayout with its Python module, and the SKY130 kit (sky130A) under $PDK_ROOT. signoff's last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list. `.ci/run` installs what it needs and runs `make test`.

## Block budgets

Budgets are from the architecture. Measured values are at tt with reltol 1e-5, each printed
by the bench named in the whole run of the Results: the sampling network, the OTA and the
CMFB are the extractions of their drawings (capacitance only), the bias and clock generators
the schematic with estimated wire loads. The worst corner's figure is in brackets where it differs. Noise figures are estimates
from .noise.

| quantity | budget | measured | run |
|---|---|---|---|
| supply current, whole circuit, current drawn from VCM included | 17.2 uA (limit 25) | 17.62 uA, 0.42 uA over the budget with the bias generator's replicas (doc/failures.md) and the drawn CMFB's phase wiring | supply |
| of which drawn from VCM (VCMI divider and the switched charge of Cs) | - | 0.99 uA | supply |
| OTA current | 12.0 uA | 11.68 uA | loop (op) |
| bias current, IBIAS excluded | 3.0 uA | 3.12 uA: the VBNC and VBPC replicas of the range at 1.62 V (doc/range.md) | loop (op) |
| CMFB current | 0.2 uA | 0.00 uA | loop (op) |
| clock generator, switch gates included | 1.0 uA | 0.32 uA (0.26 uA before the CMFB was drawn) | clock (replica) |
| OTA DC gain at VCM | >= 72 dB | 74.1 dB (73.2 dB at ff_cold) | loop |
| OTA DC gain with +-0.8 V held | >= 66 dB by design | 71.7 dB (62.8 dB at ss_hot, 3.2 dB short: doc/failures.md) | swing |
| Cp at SUMx, everything but Cs | <= 0.4 pF | 0.362 pF (0.388 pF at ss_hot) | model |
| feedback factor beta in hold, three blocks extracted | - | 0.893 (0.931 with the OTA and CMFB from their schematics; doc/layout.md) | loop |
| gain term 1/(A beta) | - | 0.0222 % (0.0248 % at ff_cold) | loop |
| loop unity-gain frequency, hold | >= 3 MHz GBW | 2.49 MHz, lowered by the OTA's 1 pF output loads for noise (doc/failures.md); settling 0 mV at every corner | loop |
| phase margin, differential, hold | >= 65 deg target | 86.0 deg (85.6 deg at ff_cold) with S2's main devices closed; lower while S2's weak device alone is on, the first 62-183 ns of each hold (t_flip), where on the extracted sampler it was seen to fall below the target at ss_cold | loop |
| phase margin, common mode, hold / track | >= 65 deg target | 86.9 / 85.6 deg (86.2 / 84.7 deg at ff_cold) | loop |
| smallest saturation margin in the OTA, outputs at VCM | >= 50 mV | 65 mV (53 mV at ff_cold), read on a replica of one drawn finger a group (benches/ota_replica.spice) | loop (op) |
| the same with +-0.8 V held at the output | >= 50 mV | 64 mV (52.5 mV at ff_cold) | swing |
| early gap t_e | 1-15 ns | 3.90 ns (2.42 ns at ff_cold) | clock |
| non-overlap t_no, at S2's gates | >= 1 ns | 4.20 ns (2.44 ns at ff_cold) | clock |
| hold window, S2 closed | >= 2.45 us | 2.489 us (2.482 us at ss_hot) | clock |
| S2's main device closing after its weak device (t_flip) | - | 102 ns (62-183 ns over the corners) | clock |
| input switch (S1 with Msw) on-resistance, mean / peak to edge | <= 1000 / 800 Ohm | 71.2 / 2.2 Ohm (82.0 / 11.7 Ohm at ss_cold) | ron |
| Msw's lowest VGS in track | >= 0.8 VDD | 0.858 VDD (0.851 VDD at ff_cold) | boot |
| Msw's gate below its threshold before PH2 rises | >= 0 ns | 4.69 ns (2.86 ns at ff_cold) | boot |
| the bootstrap's 5 V devices against their 5.5 V rating | <= 1 | 0.449 (0.459 at ff_cold) | boot |
| S2 / S4 on-resistance | <= 10 / 100 kOhm | 1.40 / 8.29 kOhm | ron |
| VCMI | 0.42-0.52 V | 0.500 V | sum |
| lowest SUMx at +-0.66 V / at +-0.88 V | >= 150 mV | 264 / 187 mV (240 / 161 mV at ss_cold) | sum |
| output common mode against VCM | <= 30 mV | 5.6 mV (7.1 mV at ff_cold) | function |
| sampled noise, kT/C, 2kT/(beta Cs) | 65 uV at 125 C | 55.4 uV (60.0 uV at ss_hot) | model |
| sampled noise, OTA in hold | <= 80 uV | 85.7 uV (93.9 uV at ss_hot) | model |
| sampled noise, total | <= 103 uV (stretch limit 120) | 102.1 uV (111.5 uV at ss_hot) | model |
| SNDR split: distortion and settling | <= 295 uV rms (62.6 dB) | 104.6 dB at tt, 98.2 dB at ss_cold; 99.5 and 96.0 dB at 0.8 V peak | model |

## Drawn blocks

The sampling core, the OTA and the CMFB are drawn (doc/layout.md), each by its own script
under layout/ and checked by its own configuration. The figures are from the whole run of
the Results; every transistor row of signoff/mosh.toml simulates all three extractions.

| Block | Area | DRC (Magic, KLayout) | LVS | Antenna (`make antenna`) | Row on the block alone | Rows on its extraction |
|---|---|---|---|---|---|---|
| mosh_sampler (layout/mosh_sampler.py, signoff/core.toml) | 116.45 x 89.12 um, 10378 um2 | 0 errors | match; fault layout_s1p_fingers caught | 0 violations, 105 devices | core_s1_ron_mean 118.34 Ohm (limit 1000) | every transistor row of mosh.toml |
| mosh_ota (layout/mosh_ota.py, signoff/ota.toml) | 83.35 x 82.20 um, 6851 um2 | 0 errors | match; fault ota_inp_finger caught | 0 violations, 84 devices | ota_a0 73.18 dB at worst (limit 72) | every transistor row of mosh.toml |
| mosh_cmfb (layout/mosh_cmfb.py, signoff/cmfb.toml) | 49.06 x 50.84 um, 2494 um2 | 0 errors | match | 0 violations, 30 devices | cmfb_refresh 0.609 at worst (limit 0.7) | every transistor row of mosh.toml |

| Sampling core | OTA | CMFB |
|---|---|---|
| ![sampling core](doc/plots/mosh_sampler_layout.png) | ![OTA](doc/plots/mosh_ota_layout.png) | ![CMFB](doc/plots/mosh_cmfb_layout.png) |

Capacitances from the extractions of the same run (`python3 layout/core_caps.py` and
`python3 layout/net_caps.py` on build/signoff/mosh/netlists/):

| quantity | budget | extracted |
|---|---|---|
| Cs a side, MIM units and the wiring in parallel with them | 3 pF | 3019.5 fF (3133.7 fF before met4 was cut to straps) |
| capacitance at SUMx besides Cs, in the core (1.5 fF of it to the other SUMx) | - | 17.4 fF (52.9 fF, 40.0 fF to the other SUMx, before) |
| capacitance at the OTA's inputs (the pair's gates and their wiring to the edge) | 5 fF estimated | 24.8 fF, 6.2 fF of it to the other input and 3.9 fF to its own fold |
| capacitance at BPx besides Cs | - | 100.4 fF (8.5 fF of it to OUTx, 7.6 fF to the flip phase) |
| wiring at each output, core + OTA + CMFB | - | 43.0 + 25.2 + 25.9 fF |
| SUMx to OUTx in the core, same side / cross side | as small as drawn (1 fF is -0.033 % of gain) | 0.013 fF / none extracted |
| the OTA's input to its own output | as small as drawn | 3.0 aF (55 aF before its output riser was moved) |
| PH1E to VCMI | - | 0.86 fF (28.4 fF before the VSS rail between them) |
| Cb a side | 400 fF | 401.2 fF |
| Cr/(Cr + Cc) in the CMFB | >= 0.3 | 0.5015 a side |
| largest P/N coupling mismatch (doc/coupling.md) | - | core 0.61 fF (OUTx to VSS; 4.23 fF, OUTx to FLIP, before the output lines were shielded), OTA 1.50 fF (SRCx to VSS), CMFB 0.46 fF (CRBx to VSS) |

## The technique, measured

The early phase is what keeps the input switches' charge off the sample. The function bench
at tt on the extracted core, reltol 1e-5, on the design and on copies with each fault patch
applied (the faults group of the whole run named in Results) reads the largest held error
over -0.6, 0 and +0.6 V as:

| S3 driven by | order at the sampling edge | held error |
|---|---|---|
| PH1E (the design) | S3, then S1's NMOS and Msw, then S1's PMOS | 0.136 mV |
| PH1 (planted fault `summing_switch_late`) | S3 with S1's NMOS and Msw, then S1's PMOS | 0.102 mV |
| PH2B (planted fault `summing_switch_last`) | both halves of S1 and Msw, then S3: top-plate sampling | 5.85 mV |

With S3 on PH1 the bottom plate is still released last, by S1's PMOS half, so the held error
stays small; it even falls, because the NMOS side's charge adds gain opposite to the OTA's
1/(A beta) term. That fault is not caught and stays on the pending list as a miss. With S3
on PH2B the signal-dependent charge of the input switches lands on the sample, and
function_tt fails at more than twice its limit. Msw's own charge is nearly independent of the signal,
since its gate drive is, so the held error of that fault is smaller than with the gate alone
(14.10 mV on d1fb911), which is why the gate stays beside it.

## The bootstrapped input switch

At 1.62 V and -40 C both devices of the transmission gate S1 are weak in mid-range, so its
resistance peaked there (587 Ohm peak to edge over 0.6-1.2 V a side at ss_cold) and set the
low-supply distortion. Each side now has a bootstrapped NMOS, Msw (W/L = 10/0.15 lvt), in
parallel with S1. In hold a 400 fF boot capacitor Cb is charged to VDD; in track it is put
between the input and Msw's gate, so the gate follows the input at about 0.9 VDD above it.
S1 stays: its charge is what the ordering faults act on, and it keeps the input connected
if the clock stops in track and the boosted gate leaks away. The circuit, its bench and the
voltage across its devices are in doc/boot.md.

The figures below are from the whole run named in Results (extracted core); the gate alone
is the circuit before the switch, from the whole run on d1fb911 (Ron) and the model bench on
9816f1b (SNDR), both on its extracted core.

| figure, 0.6-1.2 V a side | gate alone tt | gate alone ss_cold | with Msw tt | with Msw ss_cold | with Msw ss_hot | with Msw ff_cold |
|---|---|---|---|---|---|---|
| Msw's lowest VGS in track, +-0.66 V | - | - | 0.858 VDD | 0.857 VDD | 0.861 VDD | 0.851 VDD |
| input switch on-resistance, mean | 312 Ohm | 568 Ohm | 71.2 Ohm | 82.0 Ohm | 118.3 Ohm | 46.0 Ohm |
| the same, peak to edge | 68.9 Ohm | 587 Ohm | 2.2 Ohm | 11.7 Ohm | 10.7 Ohm | 1.3 Ohm |
| model SNDR without noise, 0.6 V peak, 95 kHz | 94.09 dB | 70.79 dB | 104.60 dB | 98.16 dB | 101.06 dB | 105.22 dB |
| model HD3 | | -71 dBc | -104.61 dBc | -98.42 dBc | -101.09 dBc | -105.23 dBc |

The low-supply distortion falls by 27 dB, and the SNDR is set by the sampled noise at
every corner (sndr row: 71.75 dB worst, ss_hot). The same tone through the whole
circuit on transistors (`make sine`, doc/sine.md, on e23b42c) gives 103.98 dB without noise
at tt and 95.83 dB at ss_cold against the gate alone's 71.03 dB there; the model on that
circuit read 0.8 dB and 3.4 dB higher. At 0.8 V peak at ss_cold (16e5f2d) the transistors
read 92.42 dB and the model 96.03 dB. The gap at ss_cold, outside the 2 dB the two are held
to, is on the pending list.

The voltage across the bootstrap's devices is judged by the rows boot_stress (1.8 V devices
against VDD) and boot_stress_5v (the two 5 V devices a side against their rating). The 5 V
devices stand at most 0.46 of their rating. boot_stress is not met: in the whole run of the
Results it reads 1.0090 to 1.0118 VDD over the four corners, as on 6a77108, from edges of 10 to 20 mV past
the rails lasting a few ns (the local boost phase as PH1B rises, and each phase driver's own
input edge, which no bootstrap gate on a phase can avoid). Every steady state stays within VDD.
The three attempts at the 5 V topology and what remains are in doc/boot.md; the row is on
the pending list.

## Range at 1.62 V

The range at 1.62 V (doc/range.md) is the widest differential peak at which the model's SNDR
stays at 60 dB or more, the summing node stays 150 mV above VSS at 10 % over it, and every
OTA device keeps 50 mV of saturation margin, at ss_cold and at ss_hot. `make range` on a
clean clone of 16e5f2d (extracted core, reltol 1e-5) gives 0.81 V, so the +-0.8 V target is met:

| circuit | ss_cold | ss_hot | range_v | binds |
|---|---|---|---|---|
| gate S1 alone, first bias (b3f895c, schematic) | 0.63 V, floor | 0.58 V, OTA swing | 0.58 V | OTA's PMOS cascode at ss_hot |
| S1 with Msw, VCMI at 10/18 of VCM, triode bias at 7 um (e23b42c) | 0.73 V, floor | 0.62 V, OTA swing | 0.62 V | OTA's PMOS cascode at ss_hot |
| two-step S2, OTA output stage and replica cascode biases, 5 V bootstrap devices (2c20e0a) | 0.86 V, floor | 0.81 V, OTA swing | 0.81 V | OTA's NMOS cascode on the low output at ss_hot |
| the same with the bootstrap's last sizing (16e5f2d) | 0.84 V, floor | 0.81 V, OTA swing | 0.81 V | OTA's NMOS cascode on the low output at ss_hot |

Two changes made the step. The OTA's output stage now has PMOS cascodes of 6 units of
W/L 16/1 um a side deep in weak inversion and branch sources of 6 units of 2.5/2 um, with both
cascode biases taken from replicas of the devices they protect; its noise in hold at ss_hot
is 94.07 uV (95.4 uV before) and the total 110.95 uV, the phase margin in hold 86.65 deg at
ss_hot (whole run of 16e5f2d), and every device keeps 50 mV at 0.8 V at a quarter of IBIAS too. The DC gain with
+-0.8 V held falls to 62.76 dB at ss_hot, 3.2 dB under the 66 dB design figure, which the
model's 92.04 dB without noise there absorbs (doc/failures.md). S2 now closes in two steps, a
weak PMOS on PH2B and the main switch on a local phase 61-181 ns later, which raised the
floor at 0.88 V from 118.86 to 175.73 mV at ss_cold (166.65 mV with the bootstrap's last
sizing, whole run of 16e5f2d) and keeps the hold window, the
non-overlap and the time to the SAR's read within their rows (doc/range.md). The rows range_sndr,
range_sum_floor (at 0.88 V) and range_ota_swing hold the three conditions at 0.8 V at every
corner.

## Held error against input

doc/held_error.md shows the held error over the 17 levels of the dc bench at every corner,
and what sets it: the 1/(A beta) term from the OTA's DC gain and the capacitance at SUMx,
and the bending at the ends at low supply and high temperature.

![held error against input](doc/plots/held_error.png)

## Error model and datasheet

The error and noise model (doc/model.md) predicts each held sample from the input and its
slope: tracking through the 1 kOhm source and the input switch's Ron(v), the hold loop's
gain curve, the SUMx-to-OUTx coupling, the offset at zero input, settling, and the sampled
noise. Its `model` bench runs the block simulations it needs at each corner (the ron bench's
transient, which charges the boot capacitor, and model/decks/) and prints the SNDR of the
95.117 kHz test tone over 1024 coherent samples. At the worst corner, ss_hot, the model gives
71.75 dB against the specification's 60 dB, set by the sampled noise; distortion alone is
98.2 dB or better at every corner, and 91.8 dB or better at 0.8 V peak. The `agree` bench puts
the model beside the dc bench's transistors at tt: 5.26 uV apart at most over the 17 levels
(limit 100 uV). These are the whole run of the Results.

The planted slip s1p_one_finger (S1's PMOS with one finger of twelve) took the model's SNDR to
55.74 dB at ss_cold with the gate alone; with Msw beside it the SNDR does not move (74.06 dB
with it, 74.05 dB without), so it is no longer caught and is a listed miss. A slip elsewhere
that moves a model row is planted instead: vbnc_three_units feeds the NMOS cascode bias from
three tail units where two belong (a copy-and-paste of the line above it), so the NMOS
cascodes leave saturation as an output swings low. The OTA's gain at VCM then reads 65.84 dB
at ss_hot and the model's SNDR falls to 57.63 dB at tt, 56.46 dB at ss_hot and 55.52 dB at
ff_cold (73.76 dB at ss_cold), and the sndr row catches it (doc/model.md). The bootstrap's own slip boot_plate_on_vss
(Cb's bottom plate on VSS) takes Msw's lowest VGS at ss_cold from 0.857 VDD to -0.30 VDD and
is caught by boot_vgs.

doc/datasheet.md gives the key parameters over the corners, the interface, the phases, the
rule for the SAR, the restart after a clock stop and the plots.

## Repository

| folder | content |
|---|---|
| cells/ | one block a file: mosh_top, mosh_sampler, mosh_ota, mosh_cmfb, mosh_bias, mosh_clkgen; the OTA's unit generator (mosh_ota_units.py) |
| benches/ | ngspice decks, one per figure family, the SAR array (sar_load.spice), the OTA's operating-point replica (ota_replica.spice) and the dc staircase generator |
| signoff/ | mosh.toml (the circuit), core.toml, ota.toml and cmfb.toml (each drawn block alone), their locked limits, the pending list |
| layout/ | mosh_sampler.py, mosh_ota.py and mosh_cmfb.py (each draws its block), draw.py (the drawing primitives they share), core_caps.py (the core's capacitances from its extraction), net_caps.py and coupling.py (wiring capacitance at chosen nets, and each P net's coupling beside its N twin's, from an extraction), plot_layout.py (the pictures), antenna.py (Magic's antenna check, `make antenna`) |
| model/ | the error and noise model (terms.py), its command benches (bench.py), block decks (decks/), readers (measure.py), the ron bench's post script (ron.py), spectrum.py, and fit.py: the least-squares split into offset, gain error and residual (also the dc bench's post script) |
| crossings/ | crossings.toml: the crossings of the ranges, run by `make crossings`, outside CI |
| long/ | long.toml: the transistor sine and the restart after a clock stop, run by `make sine` and `make restart`, outside CI |
| scripts/ | readme_results.py (copies signoff's table of results here), held_error.py (the held-error curve), datasheet_plots.py (the datasheet's plots), range.py (`make range`) |
| tests/ | test_fit.py, test_model.py and test_coupling.py with their inputs in cases/ (made by make_cases.py or typed by hand), and the planted faults in cases/faults/ |
| doc/ | datasheet.md, model.md, design_review.rst (findings and their status), failures.md, accuracy.md, crossings.md, layout.md (the drawn blocks), coupling.md (generated by layout/coupling.py), held_error.md, sine.md, restart.md, boot.md (the bootstrapped switch), ron.md (switch on-resistance), range.md (the range at 1.62 V), plots/ |

The repeated unit devices of mosh_ota (tail, folding sinks, branch sources) are typed out by
`cells/mosh_ota_units.py`, and the input staircase of `benches/dc.sp` by
`benches/dc_staircase.py`; the test inputs in tests/cases/ by `tests/make_cases.py`; the
drawn blocks' geometry by `layout/mosh_sampler.py`, `mosh_ota.py` and `mosh_cmfb.py`; and
doc/coupling.md by `layout/coupling.py`. The rest of the netlists and decks
are hand-written.
