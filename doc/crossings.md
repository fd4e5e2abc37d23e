# Crossings of the ranges

Each block's shortest bench, run once outside CI at the crossings of the specification's
ranges of process, supply and temperature, and of the passives against the transistors.
CI runs every configuration in signoff/ whole at the specification's corners; this one is
a longer sweep, so it lives in crossings/crossings.toml and runs by `make crossings`
(`signoff run crossings/crossings.toml --only spec`).

Run: `signoff run crossings/crossings.toml --only spec -j 2` (the command of `make
crossings` on two cores) on 2026-12-24 on commit d1fb911, after the OTA gained its 1 pF
output loads (RV-12), simulator options reltol=1e-5 as in signoff/mosh.toml. Sampler from
the extraction of the drawn core (Magic, capacitance only); OTA, CMFB, bias and clock
generator schematic with wire loads. Verdict: SIGNOFF PARTIAL (--only spec), 18 of 18 items
passed. The two runs before it, on e5e448c and 0f03050 (without the output loads), also met
every row; their figures are in the git history of this file.

| Corner | Devices | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot_low | ff | 1.62 V | 125 C | low |
| ss_rc_low_cold | ss | 1.62 V | -40 C | low |
| ss_rc_low_hot | ss | 1.62 V | 125 C | low |
| ff_rc_high_cold | ff | 1.98 V | -40 C | high |
| ff_rc_high_hot | ff | 1.98 V | 125 C | high |

## Figures

Each figure as printed by its bench; limits are the specification's rows and the project's
rows (copied into crossings/crossings.toml). cm_phase_margin gives hold / track.

| Row | Figure | Limit | Unit | slow_cold | fast_hot_low | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| function | function.held_err_mv | <= 2.3 | mV | 0.1052 | 0.1629 | 0.1071 | 0.1285 | 0.0921 | 0.127 | met at all six |
| output_cm | function.vocm_err_mv | <= 30 | mV | 0.9532 | 7.3627 | 1.061 | 4.9341 | 7.106 | 10.5712 | met at all six |
| startup | startup.err_mv | <= 2.3 | mV | 0.1053 | 0.1629 | 0.1071 | 0.1286 | 0.0895 | 0.1254 | met at all six |
| residual | dc.residual_uv | <= 300 | uV | 2.3 | 9.764 | 1.834 | 8.715 | 11.11 | 5.991 | met at all six |
| gain_error | dc.gain_error_pct | <= 0.2 | % | 0.01718 | 0.02546 | 0.01752 | 0.01994 | 0.01853 | 0.02276 | met at all six |
| settling | step.settle_err_mv | <= 0.6 | mV | 0.0 | 0.0001 | 0.0001 | 0.0001 | 0.0 | 9.98e-05 | met at all six |
| phase_margin | loop.pm_deg | >= 55 | deg | 86.4603 | 86.252 | 85.6599 | 85.9084 | 87.2735 | 87.0277 | met at all six |
| cm_phase_margin | loop.cm_pm_deg | >= 55 | deg | 89.2118 / 88.3159 | 89.2356 / 88.6825 | 89.0552 / 87.9578 | 89.2862 / 88.5718 | 89.1608 / 88.7667 | 89.3622 / 88.9967 | met at all six |
| early_gap | clock.t_e_ns | >= 1, <= 15 | ns | 5.835 | 4.508 | 5.836 | 6.383 | 2.4 | 3.024 | met at all six |
| non_overlap | clock.t_no_ns | >= 1 | ns | 7.04 | 5.84 | 7.04 | 8.38 | 2.99 | 4.05 | met at all six |
| hold_window | clock.hold_us | >= 2.45 | us | 2.48434 | 2.48756 | 2.48434 | 2.48265 | 2.49309 | 2.49124 | met at all six |
| output_valid | clock.t_out_valid_ns | >= 0 | ns | 0.28 | 0.19 | 0.28 | 0.28 | 0.15 | 0.15 | met at all six |
| s1_ron_mean | ron.ron_mean_ohm | <= 1000 | Ohm | 567.812 | 326.742 | 569.157 | 469.748 | 188.087 | 247.185 | met at all six |
| s1_ron_variation | ron.ron_var_ohm | <= 800 | Ohm | 586.83 | 101.487 | 588.222 | 216.289 | 7.734 | 42.225 | met at all six |
| s2_ron | ron.ron_s2_max_ohm | <= 10000 | Ohm | 3906.37 | 1593.74 | 3913.97 | 2353.75 | 874.262 | 1067.79 | met at all six |
| s4_ron | ron.ron_s4_ohm | <= 100000 | Ohm | 22456.3 | 8861.83 | 22456.3 | 14373.3 | 4356.12 | 5920.25 | met at all six |
| vcmi | sum.vcmi_v | >= 0.42, <= 0.52 | V | 0.479422 | 0.477942 | 0.477799 | 0.477979 | 0.479268 | 0.479676 | met at all six |
| sum_floor | sum.sum_min_mv | >= 150 | mV | 204.38 | 228.567 | 213.47 | 222.812 | 207.945 | 219.692 | met at all six |

The loop bench's feedback factor and gain term at the same corners, beside the dc bench's
fitted gain error (printed by `python3 scripts/held_error.py build/signoff/crossings/spec ...`
on this run's folders):

| Corner | OTA DC gain | beta | 1/(A beta) | dc gain error (signed) | residual |
|---|---|---|---|---|---|
| slow_cold | 75.88 dB | 0.9235 | 0.0174 % | -0.0171 % | 2.30 uV |
| fast_hot_low | 73.10 dB | 0.8963 | 0.0247 % | -0.0255 % | 9.76 uV |
| ss_rc_low_cold | 75.88 dB | 0.9052 | 0.0177 % | -0.0175 % | 1.83 uV |
| ss_rc_low_hot | 75.47 dB | 0.8960 | 0.0188 % | -0.0200 % | 8.71 uV |
| ff_rc_high_cold | 75.05 dB | 0.9225 | 0.0192 % | -0.0172 % | 11.11 uV |
| ff_rc_high_hot | 73.51 dB | 0.9156 | 0.0231 % | -0.0216 % | 5.99 uV |

## Misses and what became of them

- VCMI at ff, 1.62 V, 125 C: 0.532 V against the row vcmi's 0.52 V, with the diode-made
  VCMI of the first circuit (sum bench on the schematic). Mended at its cause: VCMI now
  comes from a resistor ratio (the design failures, "VCMI above its window"), 0.4779 V in
  this run at fast_hot_low. The case stays as the project row vcmi_hot_low_supply
  (at = {vdd = 1.62, temp = 125} at ff_cold) in signoff/mosh.toml.
- startup at ff, 1.62 V, 125 C read as not measured (0.0615 mV, far below its limit):
  as_printed now lists err_mv; here 0.1629 mV at fast_hot_low, measured and met.
- No row missed in this run.
- Seen and not mended: at ff_rc_high_cold the output loads raised the residual from 0.49 to
  11.11 uV (limit 300 uV). The held error at the ends falls about 25 uV short of the
  straight line through the middle levels, toward a smaller error, so the fitted gain error
  reads -0.0172 % against the loop's -0.0192 %. The error model's static gain curve does
  not show it: its agree bench, run once on a scratch copy of this configuration at that
  crossing (`signoff sim` with the agree bench added, commit d1fb911), reads 24.86 uV at
  +-0.6 V, with the model's residual 0.70 uV. The step bench finds the hold settled there,
  so the term is static in the whole circuit but absent from the OTA's DC sweep in hold.
  Its cause is not found yet; the agreement row is judged at tt only, where the two agree
  within 4.82 uV.
