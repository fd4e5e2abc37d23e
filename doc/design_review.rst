Design review
=============

The plan was reviewed twice before circuits were built: a first round on ordinary
operation, limits and budgets (DR-1 to DR-13), and a second reading of the plan against
the specification (SR-1). Each case below was worked through on the plan; the last column
names the bench, row or run that now covers it. ``docs/review.md`` keeps the current status
of each finding.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In hold SUMx and CMC have no DC path, so an AC deck linearises an amplifier whose
       outputs sit at a rail and reads a false phase margin.
     - high
     - Fixtures open at the loop's frequencies hold SUMx at VCMI and each Cc at
       VCM - VBCM; the deck prints the operating point and withholds figures when a device
       is out of saturation or the loop is not negative.
     - ``benches/loop.sp``
   * - DR-2
     - Transients start with Cc far from its steady charge; with Cr = Cc/4 the output common
       mode is still 0.13-0.17 V off after 8 periods.
     - high
     - Cr/(Cr+Cc) of at least 0.3 (built: 0.5), ``.ic`` at VCM, 12 warm-up periods and a
       1 mV drift guard in every transient bench.
     - every transient bench; row ``startup``
   * - DR-3
     - With the OTA's sign unstated, wiring SUMP to INP closes a positive loop in hold.
     - high
     - Sign convention stated; ``mosh_top`` wires SUMP to INN.
     - ``benches/loop.sp`` sign check; row ``function_tt``
   * - DR-4
     - At ss_cold the PMOS half alone releases S1 above 0.8 V a side; a check on PH1 alone
       misses PH1B opening before PH1E.
     - high
     - Complements made from their own true phases; t_e and t_no measured on both halves.
     - rows ``early_gap``, ``non_overlap``
   * - DR-5
     - The model had no source for the transistor offset at the 0 V level.
     - medium
     - The model takes its offset from a zero-input simulation of sampler and OTA.
     - model step (pending)
   * - DR-6
     - Regular-Vt transmission gates are off at VCM at ss_cold.
     - high
     - LVT devices for S1, S2, S4, sized from a Ron(v) sweep at ss_cold.
     - rows ``s1_ron_mean``, ``s1_ron_variation``
   * - DR-7
     - A regular-Vt PMOS pair leaves no tail headroom at ss_cold.
     - high
     - pfet_01v8_lvt pair, tail of at least 0.2 V at ss_cold.
     - ``benches/loop.sp`` saturation margin at ss_cold
   * - DR-8
     - The offset budget left out the PMOS sources and the 1/beta factor.
     - medium
     - Budget restated per device group; sizes follow it.
     - row ``offset_sigma``
   * - DR-9
     - A threshold-made VCMI falls to 0.35 V at ss_hot, so the flip drives SUMx near 0.1 V.
     - medium
     - VCMI from VCM by a ratio of diode units; SUMx floor of 150 mV at 10 % over-range.
     - rows ``vcmi``, ``sum_floor``
   * - DR-10
     - The common-mode loop was judged in hold only; in track its crossover is higher.
     - medium
     - cm_pm_deg printed and judged in both configurations.
     - row ``cm_phase_margin``
   * - DR-11
     - Slew, noise and current budgets were inconsistent.
     - medium
     - Tail 8 uA, branches 2 uA, slew of 0.6 V/us a side, noise split restated.
     - row ``settling``; noise with the model (pending)
   * - DR-12
     - The core with full-size dummies did not fit the area.
     - low
     - Narrow capm dummy strips, core within 130 x 100 um.
     - layout step (pending)
   * - DR-13
     - After a long clock stop at 125 C, CMC has leaked and the first samples are wrong.
     - low
     - The datasheet states the dummy samples needed after a stop, from a recorded run.
     - datasheet step (pending)
   * - SR-1
     - The held output is released as soon as CLK rises: S2 starts to open within a gate
       delay and S4 shorts the outputs a few ns later. A SAR that samples on the same CLK
       edge and opens its switch after S4 closes loses several LSB into S4.
     - high
     - The interface rule is stated in ``mosh_top``'s port description and the README's
       interface section: the SAR's sampling switch must be open before CLK rises. The
       clock bench prints the time from CLK rising to S2 starting to open
       (``t_out_valid_ns``, 0.13-0.25 ns over the corners) and to S4 starting to close
       (``t_reset_ns``, 5.0-13.9 ns), and the row keeps the first from going negative.
     - row ``output_valid`` (``benches/clock.sp``)
