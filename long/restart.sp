MOSH restart after a clock stop: held error of the holds after the clock starts again (DR-13)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9
* stop length, and the level CLK keeps while stopped: 1 = high, track (a SAR waits for its
* next conversion in track), 0 = low, the last sample held
.param tstop = 1m
.param clk_idle_high = 1
* the stop starts as the track phase at 60 us starts, or at the sampling edge at 62.5 us;
* the clock starts again with a track phase at t_run, so hold k (1, 2, ...) ends at t_run + k x 5 us
.param t_halt = {60u + 2.5u*(1 - clk_idle_high)}
.param t_run = {t_halt + tstop}
* holds read after the restart; the last ten give the steady error
.param holds = 40
* longest step: the stopped clock leaves nothing to resolve but the leakage
.param tmax = 1u
.csparam holds = {holds}
.csparam tstop = {tstop}
.csparam t_run = {t_run}
.csparam tmax = {tmax}

* sources and loads
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* clock: 200 kHz, track while CLK is high; the kit inverter makes CLK from CLKIN.
* CLKRUN gives the 13 warm-up periods' edges and no more, CLKRES the clock after the stop;
* each holds the stopped level until it starts, so no edge falls inside the stop
Vclkrun CLKRUN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u 13)
Vclkres CLKRES 0 pulse({vdd*(1 - clk_idle_high)} {vdd*clk_idle_high} {t_run + 2.5u*clk_idle_high}
+ 0.5n 0.5n 2.4995u 5u)
Bclkin CLKIN 0 v = time < {t_halt + 1u} ? v(CLKRUN) : v(CLKRES)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: warm-up at -0.6, 0, +0.6 V; +0.6 V from the last warm-up period on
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
save v(OUTP) v(OUTN) v(SRCP) v(SRCN) v(xdut.cmc) v(INP) v(xdut.xsamp.GATEP)
let t_end = t_run + holds*5e-6
tran 5n $&t_end 0 $&tmax
* CPU time of the transient, for the record (doc/sine.md, doc/restart.md)
rusage time
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)
let vocm = (v(OUTP) + v(OUTN))/2

* common-mode drift over the last warm-up period, read in track where S4 shorts the outputs
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* CMC and the output common mode as the stop starts and as it ends
let t_before = t_run - tstop + 0.5e-6
let t_after = t_run - 20e-9
meas tran cmc_start find v(xdut.cmc) at=$&t_before
meas tran cmc_end find v(xdut.cmc) at=$&t_after
meas tran ocm_start find vocm at=$&t_before
meas tran ocm_end find vocm at=$&t_after
let cmc_drift_mv = 1e3*(cmc_end - cmc_start)

* the bootstrapped switch's gate drive as the stop starts and ends: with CLK stopped high the
* boosted gate leaks at 125 C and Msw opens, leaving S1 to carry the input
let boot_vgs = v(xdut.xsamp.GATEP) - v(INP)
meas tran boot_vgs_start find boot_vgs at=$&t_before
meas tran boot_vgs_end find boot_vgs at=$&t_after
let ocm_drift_mv = 1e3*(ocm_end - ocm_start)

* held error (output - input, differential) at the end of each hold: index 0 is the last
* hold before the stop (+0.6 V sampled at 57.5 us), 1 to holds those after the restart;
* interpolated at full precision, as benches/dc.sp reads its levels; and the output common
* mode at the same instant
let err_v = vector(holds + 1)
let ocm_v = vector(holds + 1)
let k = 0
while k <= holds
  if k eq 0
    let t_held = 60e-6 - 20e-9
  else
    let t_held = t_run + k*5e-6 - 20e-9
  end
  let t_sampled = t_held + 20e-9 - 2.5e-6
  let before = time lt t_held
  let n = nint(mean(before)*length(before)) - 1
  let held = vout[n] + (vout[n+1] - vout[n])*(t_held - time[n])/(time[n+1] - time[n])
  let ocm_v[k] = vocm[n] + (vocm[n+1] - vocm[n])*(t_held - time[n])/(time[n+1] - time[n])
  let before = time lt t_sampled
  let n = nint(mean(before)*length(before)) - 1
  let sampled = vin[n] + (vin[n+1] - vin[n])*(t_sampled - time[n])/(time[n+1] - time[n])
  let err_v[k] = held - sampled
  let k = k + 1
end

* index, error, common mode at full precision for long/restart_post.py; none while the
* common mode still drifts
if cm_drift_mv < 1
  set tranplot = $curplot
  setplot new
  let hold = vector(holds + 1)
  let err_v = {$tranplot}.err_v
  let ocm_v = {$tranplot}.ocm_v
  setscale hold
  set numdgt=12
  set wr_singlescale
  wrdata restart_holds.txt err_v ocm_v
  setplot $tranplot
  echo "cmc_drift_mv = $&cmc_drift_mv"
  echo "ocm_drift_mv = $&ocm_drift_mv"
  echo "boot_vgs_start_v = $&boot_vgs_start"
  echo "boot_vgs_end_v = $&boot_vgs_end"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no errors, no figure"
end
.endc
.end
