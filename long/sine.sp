MOSH coherent sine: 1024 held samples of a differential tone of peak vpk (0.6 V unless set), for the SNDR (long/sine_post.py)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters: the record is coherent, cycles and samples share no factor;
* 487 cycles in 1024 samples at 200 kS/s is 95117.1875 Hz
.param vcm = 0.9
.param vpk = 0.6
.param samples = 1024
.param cycles = 487
.param fin = {cycles/samples*200k}
.csparam samples = {samples}
.csparam cycles = {cycles}

* sources and loads
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* clock: 200 kHz, track while CLK is high; the kit inverter makes CLK from CLKIN
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: 12 warm-up periods of -vpk, 0, +vpk as in benches/dc.sp, then the tone from
* 60 us, the start of the track phase of the first sample. With the tone in the warm-up the
* output common mode in track moves with the signal, by a few mV from one period to the
* next once settled, and the drift check below failed on it (doc/sine.md)
Vlevels VD VT pwl(0 {-vpk} 5u {-vpk} 5.01u 0 10u 0 10.01u {vpk} 15u {vpk} 15.01u {-vpk} 20u {-vpk} 20.01u 0
+ 25u 0 25.01u {vpk} 30u {vpk} 30.01u {-vpk} 35u {-vpk} 35.01u 0 40u 0 40.01u {vpk} 45u {vpk} 45.01u {-vpk}
+ 50u {-vpk} 50.01u 0 55u 0 55.01u {vpk} 60u {vpk} 60.01u 0)
Vtone VT 0 sin(0 {vpk} {fin} 60u)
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
* the last hold ends at 65 us + (samples - 1) x 5 us
let t_end = 65e-6 + (samples - 1)*5e-6
tran 5n $&t_end
* CPU time of the transient, for the record (doc/sine.md, doc/restart.md)
rusage time
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)

* common-mode drift over the last warm-up period, read in track where S4 shorts the outputs
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
let vocm_err_mv = 1e3*abs(cm11 - 0.9)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* held output at the end of each hold, input at its sampling instant, both interpolated
* here at full precision (meas keeps 7 digits); nint: the count of earlier points is a
* whole number, and mean x length can miss it by a rounding over millions of points
let input_v = vector(samples)
let held_v = vector(samples)
let k = 0
while k < samples
  let t_held = 65e-6 + k*5e-6 - 20e-9
  let t_sampled = 62.5e-6 + k*5e-6
  let before = time lt t_held
  let n = nint(mean(before)*length(before)) - 1
  let held_v[k] = vout[n] + (vout[n+1] - vout[n])*(t_held - time[n])/(time[n+1] - time[n])
  let before = time lt t_sampled
  let n = nint(mean(before)*length(before)) - 1
  let input_v[k] = vin[n] + (vin[n+1] - vin[n])*(t_sampled - time[n])/(time[n+1] - time[n])
  let k = k + 1
end

* samples at full precision for long/sine_post.py (input, then held output, a line each;
* the last number of a line is what model/spectrum.py reads), and the record's samples and
* cycles; none while the common mode still drifts
if cm_drift_mv < 1
  set tranplot = $curplot
  setplot new
  let input_v = {$tranplot}.input_v
  let held_v = {$tranplot}.held_v
  setscale input_v
  set numdgt=12
  set wr_singlescale
  wrdata sine_held.txt held_v
  setplot new
  let tone = vector(2)
  let tone[0] = samples
  let tone[1] = cycles
  wrdata sine_tone.txt tone
  setplot $tranplot
  echo "vocm_err_mv = $&vocm_err_mv"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no samples, no figure"
end
.endc
.end
