MOSH droop of a held +0.6 V over a stopped hold, scaled to 2.5 us (row droop, 125 C)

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

* clock: 200 kHz, track while CLK is high; stopped in the hold that starts at 62.5 us
Vclkrun CLKRUN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
Bclkin CLKIN 0 v = time < 63u ? v(CLKRUN) : {vdd}
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: warm-up at -0.6, 0, +0.6 V; +0.6 V for the held sample
Vdiff VD 0 pwl(0 -0.6 5u -0.6 5.01u 0 10u 0 10.01u 0.6 15u 0.6 15.01u -0.6 20u -0.6 20.01u 0
+ 25u 0 25.01u 0.6 30u 0.6 30.01u -0.6 35u -0.6 35.01u 0 40u 0 40.01u 0.6 45u 0.6 45.01u -0.6
+ 50u -0.6 50.01u 0 55u 0 55.01u 0.6 60u 0.6 60.01u 0.6)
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
tran 5n 75.1u
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)

* common-mode drift over the last warm-up period, read in track
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* slope over 10 us of stopped hold, after the 2.5 us of the normal hold
meas tran vi find vin at=62.5u
meas tran v_start find vout at=65u
meas tran v_end find vout at=75u
let droop_mv = 1e3*abs(v_end - v_start)/10e-6*2.5e-6
echo "input_held_v = $&vi"

* figures
if cm_drift_mv < 1
  echo "droop_mv = $&droop_mv"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no figure"
end
.endc
.end
