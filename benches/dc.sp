MOSH DC transfer: 17 held levels across +-0.6 V, split by model/fit.py (rows residual, gain_error)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9

* sources and loads
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* clock: 200 kHz, track while CLK is high
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: 12 warm-up periods of -0.6, 0, +0.6 V, then the 17 levels in steps of 75 mV
* (the source below is typed out by benches/dc_staircase.py)
Vdiff VD 0 pwl(0 -0.6 5u -0.6 5.01u 0 10u 0 10.01u 0.6 15u 0.6 15.01u -0.6 20u -0.6 20.01u 0
+ 25u 0 25.01u 0.6 30u 0.6 30.01u -0.6 35u -0.6 35.01u 0 40u 0 40.01u 0.6 45u 0.6 45.01u -0.6
+ 50u -0.6 50.01u 0 55u 0 55.01u 0.6 60u 0.6 60.01u -0.6 65u -0.6 65.01u -0.525 70u -0.525
+ 70.01u -0.45 75u -0.45 75.01u -0.375 80u -0.375 80.01u -0.3 85u -0.3 85.01u -0.225 90u -0.225
+ 90.01u -0.15 95u -0.15 95.01u -0.075 100u -0.075 100.01u 0.0 105u 0.0 105.01u 0.075
+ 110u 0.075 110.01u 0.15 115u 0.15 115.01u 0.225 120u 0.225 120.01u 0.3 125u 0.3 125.01u 0.375
+ 130u 0.375 130.01u 0.45 135u 0.45 135.01u 0.525 140u 0.525 140.01u 0.6)
Esrcp SRCP VCM VD 0 0.5
Esrcn SRCN VCM VD 0 -0.5
Rsrcp SRCP INP 1k
Rsrcn SRCN INN 1k
xsarp OUTP 0 sar_load
xsarn OUTN 0 sar_load

* circuit
xdut VDD 0 INP INN OUTP OUTN CLK IBIAS VCM mosh_top
.ic v(OUTP)=0.9 v(OUTN)=0.9

.control
set num_threads=1
save v(OUTP) v(OUTN) v(SRCP) v(SRCN)
tran 5n 145u
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)

* common-mode drift over the last warm-up period, read in track where S4 shorts the outputs
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
let vocm_err_mv = 1e3*abs(cm11 - 0.9)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* held output at the end of each measured hold, input at its sampling instant
* Both are interpolated here, since meas keeps only 7 digits (0.1 uV at 0.6 V).
let input_v = vector(17)
let held_v = vector(17)
let k = 0
while k < 17
  let t_held = 65e-6 + k*5e-6 - 20e-9
  let t_sampled = 62.5e-6 + k*5e-6
  let before = time lt t_held
  let n = mean(before)*length(before) - 1
  let held_v[k] = vout[n] + (vout[n+1] - vout[n])*(t_held - time[n])/(time[n+1] - time[n])
  let before = time lt t_sampled
  let n = mean(before)*length(before) - 1
  let input_v[k] = vin[n] + (vin[n+1] - vin[n])*(t_sampled - time[n])/(time[n+1] - time[n])
  let k = k + 1
end

* pairs at full precision for model/fit.py; none while the common mode still drifts
if cm_drift_mv < 1
  set tranplot = $curplot
  setplot new
  let input_v = {$tranplot}.input_v
  let held_v = {$tranplot}.held_v
  setscale input_v
  set numdgt=12
  set wr_singlescale
  wrdata dc_pairs.txt held_v
  setplot $tranplot
  echo "vocm_err_mv = $&vocm_err_mv"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no pairs, no figure"
end
.endc
.end
