Design review
=============

The plan was reviewed before circuits were built: a first round on ordinary operation,
limits and budgets (DR-1 to DR-13) and a second reading of the plan against the
specification (SR-1). The first circuit was then reviewed as built (RV-1 to RV-6), and the
plan for the drawn core and the model was read against it (RV-7 to RV-11). The change to the
OTA's load that the model's noise estimate called for was worked through the same way
(RV-12). The drawn core was then reviewed from its GDS and extraction (LR-1 to LR-7), and the
plan for the bootstrapped input switch was read against the built circuit (BR-1 to BR-5). The
plan for the power modes (PM-1 to PM-5) and the plan for the range at 1.62 V (RG-1 to RG-4)
were read against the circuit with the bootstrapped switch. Each case below
was worked through on the plan or on the circuit. The last two columns name the bench, row,
test or run that covers the fix and where it stands. "Covered" means that the bench runs in
``make test`` at every corner and its row is judged; "later" names the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 7 32 7 26 16 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - In hold SUMx and CMC have no DC path, so an AC deck linearises an amplifier whose
       outputs sit at a rail and reads a false phase margin.
     - high
     - Fixtures open at the loop's frequencies hold SUMx at VCMI and each Cc at
       VCM - VBCM; the deck prints the operating point and withholds figures when a device
       is out of saturation or the loop is not negative.
     - ``benches/loop.sp``: output common mode, smallest saturation margin and loop sign
       printed beside ``pm_deg``
     - covered
   * - DR-2
     - Transients start with Cc far from its steady charge; with Cr = Cc/4 the output common
       mode is still 0.13-0.17 V off after 8 periods.
     - high
     - Cr/(Cr+Cc) of at least 0.3 (built: 0.5), ``.ic`` at VCM, 12 warm-up periods and a
       1 mV drift guard in every transient bench.
     - every transient bench; row ``startup``
     - covered
   * - DR-3
     - With the OTA's sign unstated, wiring SUMP to INP closes a positive loop in hold.
     - high
     - Sign convention stated; ``mosh_top`` wires SUMP to INN.
     - ``benches/loop.sp`` sign check; row ``function_tt``
     - covered
   * - DR-4
     - At ss_cold the PMOS half alone releases S1 above 0.8 V a side; a check on PH1 alone
       misses PH1B opening before PH1E.
     - high
     - Complements made from their own true phases; t_e and t_no measured on both halves.
     - rows ``early_gap``, ``non_overlap``, ``hold_window``
     - covered
   * - DR-5
     - The model had no source for the transistor offset at the 0 V level.
     - medium
     - The model takes its offset from a zero-input simulation of sampler and OTA.
     - row ``model_agreement``; ``model/decks/zero.sp``
     - covered
   * - DR-6
     - Regular-Vt transmission gates are off at VCM at ss_cold.
     - high
     - LVT devices for S1, S2, S4, sized from a Ron(v) sweep at ss_cold.
     - rows ``s1_ron_mean``, ``s1_ron_variation``, ``s2_ron``, ``s4_ron``; row ``sndr``
     - covered; ``sndr`` later
   * - DR-7
     - A regular-Vt PMOS pair leaves no tail headroom at ss_cold.
     - high
     - pfet_01v8_lvt pair, tail of at least 0.2 V at ss_cold.
     - ``benches/loop.sp`` saturation margin at ss_cold; every row at ss_cold
     - covered
   * - DR-8
     - The offset budget left out the PMOS sources and the 1/beta factor.
     - medium
     - Budget restated per device group; sizes follow it.
     - row ``offset_sigma`` (30 fixed-seed samples at tt)
     - covered
   * - DR-9
     - A threshold-made VCMI falls to 0.35 V at ss_hot, so the flip drives SUMx near 0.1 V.
     - medium
     - VCMI from VCM by a ratio, first of diode units and, since RV-5, of 9 to 17 units of
       one high-resistance poly resistor; SUMx floor of 150 mV at 10 % over-range.
     - rows ``vcmi``, ``vcmi_hot_low_supply``, ``sum_floor``
     - covered
   * - DR-10
     - The common-mode loop was judged in hold only; in track its crossover is higher.
     - medium
     - cm_pm_deg printed and judged in both configurations.
     - row ``cm_phase_margin``
     - covered
   * - DR-11
     - Slew, noise and current budgets were inconsistent.
     - medium
     - Tail 8 uA, branches 2 uA, slew of 0.6 V/us a side, noise split restated.
     - row ``settling``; row ``noise``
     - covered for settling; noise later
   * - DR-12
     - The core with full-size dummies did not fit the area.
     - low
     - Narrow capm dummy strips, core within 130 x 100 um.
     - ``signoff/core.toml`` (area figure)
     - covered
   * - DR-13
     - After a long clock stop at 125 C, CMC has leaked and the first samples are wrong.
     - low
     - The datasheet states the dummy samples needed after a stop, from a recorded run.
     - datasheet; ``make restart`` (``doc/restart.md``)
     - covered outside CI, by a recorded run: 4 samples to discard after a stop of 100 ms
       or more at ss_hot; the leak is faster than estimated (the output common mode rises
       37 mV/ms with CLK high, while the loop holds CMC)
   * - SR-1
     - The held output is released as soon as CLK rises: S2 starts to open within a gate
       delay and S4 shorts the outputs a few ns later. A SAR that samples on the same CLK
       edge and opens its switch after S4 closes loses several LSB into S4.
     - high
     - The interface rule is stated in ``mosh_top``'s port description and the README's
       interface section: the SAR's sampling switch must be open before CLK rises.
     - row ``output_valid`` (``benches/clock.sp`` prints ``t_out_valid_ns`` and
       ``t_reset_ns``)
     - covered
   * - RV-1
     - With reltol = 1e-4 the held outputs at the outer dc levels scatter by 100-200 uV from
       level to level, so the 17-level residual (119-210 uV) measured the simulator.
     - high
     - Tolerances chosen where every precision figure has converged, shown by one recorded
       run at the next tighter setting; the same setting in every configuration.
     - ``doc/accuracy.md``; every row
     - covered
   * - RV-2
     - The dc bench fitted merged points: ``compose`` read "a -b" as a - b, and at ff, 1.62 V,
       125 C the bench printed 74984 uV and 1.86 % with every level within 62 uV.
     - high
     - The deck writes its 17 pairs at full precision; ``model/fit.py`` splits them as the
       bench's post script.
     - ``tests/test_fit.py``; rows ``residual``, ``gain_error``
     - covered
   * - RV-3
     - A small start-up error (0.0615 mV at ff, 1.62 V, 125 C) read as not measured.
     - medium
     - ``as_printed`` on every bench whose figure can fall far below its limit.
     - row ``startup`` at the crossings
     - covered
   * - RV-4
     - VCM fed 0.43 uA DC into the VCMI divider and no row counted it.
     - medium
     - The supply bench adds the current drawn from VCM to ``idd_ua`` and prints
       ``vcm_load_ua``; the interface table states VCM's load.
     - row ``supply_current``
     - covered
   * - RV-5
     - VCMI was 0.532 V at ff, 1.62 V, 125 C, above its 0.42-0.52 V window.
     - medium
     - Mended at its cause in ``mosh_bias``; the crossing is kept as a row.
     - ``doc/crossings.md``; rows ``vcmi``, ``vcmi_hot_low_supply``
     - covered
   * - RV-6
     - Two document folders held review tables.
     - low
     - One folder, ``doc/``.
     - the repository
     - covered
   * - RV-7
     - With the layout key the rows simulate the extraction, so a fault patched into the
       sampler's netlist changes nothing and the faults group fails.
     - high
     - The sampler's faults are planted where they still act (the layout script or a block
       that stays schematic); the faults group runs in the change that adds the layout key.
     - faults of ``signoff/mosh.toml`` and ``signoff/core.toml``
     - ``summing_switch_last`` (S3 on PH2B, drawn in the layout script and the schematic
       alike) and the layout fault of ``signoff/core.toml`` are caught; ``summing_switch_late``
       (S3 on PH1) acts but is not caught, because S1's PMOS half still releases the bottom
       plate last, and is a listed miss in ``signoff/pending``; the model's slip
       ``s1p_one_finger`` (S1's PMOS with one finger of twelve, in the layout script and the
       schematic alike) is caught by ``sndr`` at ss_cold (55.8 dB, whole run on d1fb911)
   * - RV-8
     - A SUMx-to-OUTx capacitance is extra feedback in hold that the loop does not divide
       down: 1 fF is -0.033 % of gain, about -200 uV at +0.6 V.
     - high
     - SUMx shielded from OUTx and the phases in the drawn core; the extracted same-side
       and cross-side capacitances are printed beside beta; the model takes the term from the
       simulated netlist.
     - ``layout/core_caps.py``; ``doc/layout.md``; row ``model_agreement``
     - covered: the model reads C_same and C_cross from the simulated netlist (both zero
       on the drawn core) and prints them beside beta
   * - RV-9
     - A dummy MIM with a floating plate is an extra device in LVS; touching dummy strips
       fail Magic's capm.7; units on different bottom plates need a 1.48 um capm gap.
     - medium
     - Four separate dummy rectangles with their plates on VSS, 1.48 um between units on
       different bottom plates.
     - drc and lvs of ``signoff/core.toml``
     - covered
   * - RV-10
     - An offset sigma inside the model would rerun 30 mismatch transients at every corner.
     - medium
     - The model carries no offset sigma; the datasheet quotes ``offset_sigma`` from the
       same run's table.
     - CI time of the model step
     - covered: the model has no mismatch term
   * - RV-11
     - A 1 GOhm fixture's current noise through Cs dominates a noise estimate (216 uV a side
       from 1 Hz).
     - medium
     - Noise decks use 1 TH inductor fixtures or noiseless resistors, integrate from fs/N and
       print the total's move when that start moves a decade.
     - row ``noise``; ``model/decks/hold.sp``
     - covered: the noise deck has inductor fixtures only and the bench prints
       ``noise_start_decade_lower_uv``
   * - RV-12
     - The OTA's noise in hold is above its 80 uV budget: the folding sinks carry the tail's
       current at a small overdrive and give 67 uV of the output noise against 36 uV from
       the input pair, so the sampled noise estimate reads 127 uV at ss_hot against the
       stretch limit of 120 uV.
     - low (stretch row)
     - A 1 pF MIM load on each OTA output narrows the hold loop's noise bandwidth
       (crossover 2.8 to 2.0 MHz at ss_hot). The larger load slows the slewed step and both
       loops, so settling, startup and the phase margins are judged again at every corner.
     - rows ``noise``, ``settling``, ``startup``, ``phase_margin``, ``cm_phase_margin``;
       ``make crossings``
     - covered: noise 112.28 uV at ss_hot, settling 0.0001 mV, phase margin 86.46 deg at
       worst (whole run on d1fb911)
   * - LR-1
     - Magic's antennacheck gives the N-side S3 gate an effective ratio of 2379 against 400:
       two 105 um PH1E rails on met3 end on 0.15 um2 of gate. signoff does not check
       antennas.
     - high
     - Each S3 gate reaches PH1E through a met4 hop just before it, with via2 and via3 apart
       on the met3 island. ``make antenna`` runs Magic's antennacheck on every drawn cell and
       fails on any violation or on output it cannot read; ``make test`` runs it, and
       ``signoff/pending`` says that it stands in for signoff.
     - ``make antenna`` (``layout/antenna.py``)
     - covered: 0 violations over 92 devices; 1 on the core before the repair
   * - LR-2
     - Magic extracts met4 over capm over met3 at 84 aF/um2, so met4 over the whole top plate
       adds 127.7 fF a side to Cs (3133.7 fF for about 3010) and kT/C reads 2 % low.
     - medium
     - Met4 over each top plate only as the bar over its via3 row, on Cs, Cb and the dummies.
     - ``layout/core_caps.py``; rows ``noise``, ``gain_error``
     - covered: Cs 3019.5 fF, 13.5 fF of it wiring
   * - LR-3
     - Each side's met5 summing-node strap runs over the other side's top plates: 40 fF from
       SUMP to SUMN, beta 0.911 extracted against 0.934 on the schematic.
     - medium
     - Each side's straps over its own plates and in the band between the tabs and the dummy.
     - ``layout/core_caps.py``; ``benches/loop.sp`` (beta)
     - covered: 1.5 fF from SUMP to SUMN, beta 0.928 at tt
   * - LR-4
     - SUMP and SUMN leave the core 16 um inside the rail ring on opposite sides, so the OTA's
       inputs would arrive by unequal routes over different clock lines.
     - medium
     - The N half mirrored about the array's horizontal axis (still A onto B), both S3 and
       both summing-node exits on the left edge, the ring open there, every pin on the
       boundary.
     - the layout picture; the pin table in ``doc/layout.md``
     - covered
   * - LR-5
     - 28.4 fF from PH1E to VCMI, about 51 fC into VCMI at the sampling edge.
     - low
     - A VSS rail between VCMI and PH1E.
     - ``layout/core_caps.py``
     - covered: 0.61 fF
   * - LR-6
     - The two outputs leave the core on different neighbours. The line that carries OUTN
       down the right edge lies beside PH1 and the one for OUTP beside FLIP, so OUTN couples
       14.40 fF to PH1 against 10.89 fF for OUTP, and OUTP 6.63 fF to FLIP against 2.40 fF
       (extraction of 0a38c0c). At every clock edge this puts a differential charge on the
       outputs that no ordering of the phases removes.
     - medium
     - The two output lines between two VSS shield lines, so each sees VSS on its outer side
       and the other output on its inner one. ``layout/coupling.py`` lists every P net's
       coupling beside its N twin's for each drawn block (``doc/coupling.md``).
     - ``layout/coupling.py`` on the extractions of the whole run
     - covered: largest core mismatch 0.61 fF (OUTx to VSS), from S4's NMOS in one half and
       PMOS in the other
   * - LR-7
     - Datasheet restart counts, input kick and hold phase margin predate the drawn blocks or
       omit their condition.
     - medium
     - Conditions stated; ff counts after 30 ms or more marked failing.
     - datasheet, README budgets
     - documents corrected; restart not run again
   * - BR-1
     - A bootstrapped NMOS in place of the gate releases about 0.94 fC differential against
       the gate's 68 fC, so with S3 on PH2B the held error would be about 0.3 mV and both
       ordering faults would go uncaught; the specification names transmission-gate input
       switches.
     - high
     - Msw goes in parallel with the gate S1, which stays.
     - faults of ``signoff/mosh.toml``
     - covered: ``summing_switch_last`` is caught with Msw beside the gate (function_tt
       4.82 mV at tt); ``summing_switch_late`` stays a listed miss (0.071 mV)
   * - BR-2
     - The switch does not bound the range at 1.62 V: the flip lowers SUMx by about 0.4 V per
       volt of differential input, so the 150 mV floor bounds the full scale near 0.72 V with
       VCMI at 0.478 V, and the OTA's swing bounds it too.
     - medium
     - range_v measured for the gate alone and for the pair from the model's SNDR, the
       summing-node floor and the OTA's saturation together, the binding one named; VCMI
       raised to 10/18 of VCM and the PMOS cascode bias's triode device shortened to
       L = 7 um; rows at the widest peak reached.
     - ``make range`` (``doc/range.md``); rows ``range_sndr``, ``range_sum_floor``,
       ``range_ota_swing``
     - covered, and the target missed: range_v 0.58 V for the gate alone and 0.62 V with Msw
       and the two bias changes, bound by the OTA's PMOS cascode at ss_hot in both; the
       floor allows 0.73 V at ss_cold; +-0.8 V stays on the pending list
   * - BR-3
     - With the clock stopped in track, the boosted gate leaks (about 3 mV/us at ff, 1.98 V,
       125 C) and Msw opens; alone it would leave a stale sample.
     - medium
     - The gate S1 in parallel keeps the input connected; ``make restart`` runs a 1 ms stop in
       track there and prints the first sample's error.
     - ``make restart`` (``doc/restart.md``)
     - covered outside CI, by a recorded run: after a 1 ms stop in track at ff, 1.98 V,
       125 C, Msw's VGS had fallen to 0.78 V and the first sample lay 0.026 mV from the
       steady error
   * - BR-4
     - An operating point never charges Cb, so AC sweeps read the gate alone.
     - high
     - The ron bench and the model read one transient a corner: a staircase that steps in
       hold and a 10 MHz tone in each track, from which Fourier sums give Ron, C_track and Cs.
     - rows ``s1_ron_mean``, ``s1_ron_variation``, ``sndr``, ``model_agreement``;
       ``tests/test_model.py``
     - covered
   * - BR-5
     - Cb sized without the gate's fixed loads lets Ron rise 45 % over 0.6-1.2 V at ss_cold;
       an NMOS charger reaches only 0.95 V.
     - medium
     - Cb = 400 fF against 4 C_G + 5 C_par Vin/VDD = 170 fF; a PMOS charger with its well on
       the boosted plate; the bench prints VGS against the input and the voltage across every
       device.
     - ``benches/boot.sp``; rows ``boot_vgs``, ``boot_stress``
     - ``boot_vgs`` covered (0.85 VDD or more, extracted core); ``boot_stress`` unmet after
       three recorded attempts with the 5 V devices (``doc/boot.md``): 1.0118 VDD at worst
       (ss_cold, 6a77108), edges of 10 to 20 mV past the rails, on the pending list
   * - PM-1
     - Judging both power modes as first planned adds about 26 minutes of CI on 8 cores (35 in
       all), the low rate's 30 offset samples alone 4,500 job-seconds.
     - medium
     - Warm-up periods as a bench parameter (12 in the full mode); the modes start from the
       switched steady state with 3 periods and the drift guard; rows that a mode cannot move
       are not repeated.
     - CI time in the README
     - later: the power modes step
   * - PM-2
     - The PMOS branch sources lose their headroom at low current: smallest OTA saturation
       margin at ss_cold 75, 41 and 20 mV in the full, low-power and low-rate modes, and
       lengthening the triode reference breaks the full mode's top of swing at ss_hot.
     - high
     - A bias that tracks weak inversion, judged against the full mode's top of swing at
       ss_hot; a saturation-margin row in every mode.
     - ``benches/swing.sp`` at IBIAS 0.25 and 0.5 uA (``doc/range.md``); the mode rows later
     - the bias is reworked in the range step and its margins at a quarter of IBIAS are
       recorded in ``doc/range.md``; the rows come with the modes
   * - PM-3
     - The OTA's noise grows as its current falls (95.9, 100.6 and 103.2 uV at ss_hot), since
       the folding sinks leave moderate inversion faster than the pair: total 112.3, 116.4 and
       118.6 uV against 120 uV.
     - medium
     - A noise budget per mode, the sinks kept in the inversion it needs, stretch rows per mode.
     - the modes' noise rows
     - later: the power modes step
   * - PM-4
     - Many planned mode rows cannot see the mode (the clock generator has no bias input,
       VCMI does not move with IBIAS), and a cascode bias that does not scale passes every row.
     - medium
     - Those rows are not repeated; the planted slip is one that moves the saturation margin.
     - the faults group
     - later: the power modes step
   * - PM-5
     - A mode switch while running leaves Cc with the old charge: the output common mode jumps
       and halves each period, about 7 periods to 1 mV, and the full mode's NMOS cascode has
       -6 mV of margin on the first hold.
     - medium
     - A recorded make-target run that steps IBIAS and CLK at ss_hot and ss_cold and prints the
       samples to discard; the rule in the datasheet.
     - the switch record
     - later: the power modes step
   * - RG-1
     - A slower PH2 alone does not shrink the flip's kick: the plate switches in about 1 ns and
       the OTA cannot follow, and the 58 ns that would be needed take hold_window below its
       limit.
     - high
     - S2 in two steps inside the sampler: a weak PMOS on PH2B closes on the PH2 edge and the
       main switch follows on a local delayed phase (FLIP, FLIPB) 61-181 ns later; hold_window,
       non_overlap and output_valid measured at S2's own gates.
     - rows ``range_sum_floor`` (0.88 V), ``hold_window``, ``non_overlap``, ``output_valid``;
       ``doc/range.md``
     - covered; in the whole run of 16e5f2d the floor at 0.88 V reads 166.65 mV at ss_cold
       (118.86 mV before the two-step S2), hold_window 2.48299 us at ss_hot
   * - RG-2
     - Deeper weak inversion at the branch sources costs about 22 % of OTA noise power.
     - medium
     - The 0.32 V split unevenly: PMOS cascodes of 6 x 16/1 um deep in weak inversion, branch
       sources of 6 x 2.5/2 um near their former inversion, cascode biases from replicas of the
       devices they protect.
     - rows ``noise``, ``range_ota_swing`` (0.8 V); the OTA's budgets in ``doc/range.md``
     - covered; OTA noise in hold 94.07 uV and total 110.95 uV at ss_hot in the whole run of
       16e5f2d (95.4 and 112.1 uV before); DC gain at +-0.8 V 62.76 dB at ss_hot, 3.2 dB under the 66 dB design figure
       (``doc/failures.md``)
   * - RG-3
     - No turn-off order built from the existing phases keeps every bootstrap device within
       VDD; at 0.88 V peak the stress reaches about 2.30 V.
     - high
     - The kit's 5 V devices at the off stack's upper NMOS (2/0.5 um) and the charger (6/0.5 um),
       judged against their own 5.5 V rating; the boost on a local phase after PH1B; PH1B's rail
       between VDD and VSS; boot.sp prints the turn-off lead and runs at 0.88 V.
     - rows ``boot_stress``, ``boot_stress_5v``, ``boot_turnoff``, ``boot_vgs``;
       ``doc/boot.md``
     - ``boot_stress_5v`` (0.459 of the rating at most), ``boot_turnoff`` (2.86 ns at ff_cold)
       and ``boot_vgs`` covered; ``boot_stress`` unmet after three recorded attempts at
       1.0118 VDD (ss_cold, 6a77108; 1.0141 at 0.88 V), edges of 10-20 mV past the rails, on
       the pending list
   * - RG-4
     - No input-path slip fails the model's SNDR row.
     - medium
     - A slip in the OTA's bias: the NMOS cascode bias fed by three tail units instead of two,
       so the NMOS cascodes leave saturation as an output swings low.
     - fault ``vbnc_three_units`` (row ``sndr``)
     - covered; with the slip the model reads 57.99 dB at tt, 56.61 dB at ss_hot and 55.96 dB
       at ff_cold (``doc/model.md``); ``s1p_one_finger`` stays a listed miss
