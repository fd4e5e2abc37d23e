MOSH held error at -0.6, 0 and +0.6 V differential (rows function_tt, function)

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

* clock: 200 kHz, track while CLK is high; the kit inverter makes CLK from CLKIN
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: one level a period, changed as the track phase starts; -0.6, 0, +0.6 V repeated
Vdiff VD 0 pwl(0 -0.6 5u -0.6 5.01u 0 10u 0 10.01u 0.6 15u 0.6 15.01u -0.6 20u -0.6 20.01u 0
+ 25u 0 25.01u 0.6 30u 0.6 30.01u -0.6 35u -0.6 35.01u 0 40u 0 40.01u 0.6 45u 0.6 45.01u -0.6
+ 50u -0.6 50.01u 0 55u 0 55.01u 0.6 60u 0.6 60.01u -0.6 65u -0.6 65.01u 0 70u 0 70.01u 0.6)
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
tran 5n 75u
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)

* common-mode drift over the last warm-up period, read in track where S4 shorts the outputs
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
let vocm_err_mv = 1e3*abs(cm11 - 0.9)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* held outputs at the end of holds 13, 14 and 15
meas tran vo1 find vout at=64.98u
meas tran vi1 find vin at=62.5u
meas tran vo2 find vout at=69.98u
meas tran vi2 find vin at=67.5u
meas tran vo3 find vout at=74.98u
meas tran vi3 find vin at=72.5u
let e1 = 1e3*(vo1 - vi1)
let e2 = 1e3*(vo2 - vi2)
let e3 = 1e3*(vo3 - vi3)
echo "held_err_mv_at_m0p6 = $&e1"
echo "held_err_mv_at_0 = $&e2"
echo "held_err_mv_at_p0p6 = $&e3"
let worst = abs(e1)
if abs(e2) > worst
  let worst = abs(e2)
end
if abs(e3) > worst
  let worst = abs(e3)
end

* figures
if cm_drift_mv < 1
  echo "held_err_mv = $&worst"
  echo "vocm_err_mv = $&vocm_err_mv"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no figure"
end
.endc
.end
