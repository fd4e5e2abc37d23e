MOSH supply current with VCM's load, averaged over four clock periods in steady operation (row supply_current)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9

* sources and loads
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* ammeter on the VCM pin alone; the input drivers return through VCM outside it
Vcmload VCM VCMPIN 0

* clock: 200 kHz, track while CLK is high; the driver is the SAR's logic, on a supply of its own
Vdrv VDRV 0 {vdd}
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: -0.6, 0, +0.6 V, one level a period
Vdiff VD 0 pwl(0 -0.6 5u -0.6 5.01u 0 10u 0 10.01u 0.6 15u 0.6 15.01u -0.6 20u -0.6 20.01u 0
+ 25u 0 25.01u 0.6 30u 0.6 30.01u -0.6 35u -0.6 35.01u 0 40u 0 40.01u 0.6 45u 0.6 45.01u -0.6
+ 50u -0.6 50.01u 0 55u 0 55.01u 0.6 60u 0.6 60.01u -0.6 65u -0.6 65.01u 0 70u 0 70.01u 0.6
+ 75u 0.6 75.01u -0.6)
Esrcp SRCP VCM VD 0 0.5
Esrcn SRCN VCM VD 0 -0.5
Rsrcp SRCP INP 1k
Rsrcn SRCN INN 1k
xsarp OUTP 0 sar_load
xsarn OUTN 0 sar_load

* circuit
xdut VDD 0 INP INN OUTP OUTN CLK IBIAS VCMPIN mosh_top
.ic v(OUTP)=0.9 v(OUTN)=0.9

.control
set num_threads=1
save v(OUTP) v(OUTN) i(Vdd) i(Vcmload)
tran 5n 80u

* common-mode drift over the last warm-up period, read in track
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* average over whole periods; the bench's bias current is drawn from VDD and counts
let idd = -i(Vdd)
meas tran idd_avg avg idd from=60u to=80u

* VCM's load: its reference buffer runs from the same supply, so its average counts too
let ivcm = i(Vcmload)
meas tran ivcm_avg avg ivcm from=60u to=80u
let ivcm_abs = abs(ivcm)
meas tran ivcm_peak max ivcm_abs from=60u to=80u
let vcm_load_ua = 1e6*ivcm_avg
let vcm_peak_ua = 1e6*ivcm_peak
let idd_ua = 1e6*(idd_avg + ivcm_avg)

* charge VCM delivers in the hold of one period (Cr refresh) and in its track
meas tran qvcm_hold integ ivcm from=72.5u to=75u
meas tran qvcm_track integ ivcm from=75u to=77.5u
let vcm_hold_charge_fc = 1e15*qvcm_hold
let vcm_track_charge_fc = 1e15*qvcm_track
echo "vcm_peak_ua = $&vcm_peak_ua"
echo "vcm_hold_charge_fc = $&vcm_hold_charge_fc"
echo "vcm_track_charge_fc = $&vcm_track_charge_fc"

* figures
if cm_drift_mv < 1
  echo "idd_ua = $&idd_ua"
  echo "vcm_load_ua = $&vcm_load_ua"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no figure"
end
.endc
.end
