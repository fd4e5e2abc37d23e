MOSH model: held output at zero input, the whole circuit (offset of sampler and OTA, DR-5)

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

* input: both sides at VCM through the 1 kOhm source resistors
Rsrcp VCM INP 1k
Rsrcn VCM INN 1k
xsarp OUTP 0 sar_load
xsarn OUTN 0 sar_load

* circuit
xdut VDD 0 INP INN OUTP OUTN CLK IBIAS VCM mosh_top
.ic v(OUTP)=0.9 v(OUTN)=0.9

.control
set num_threads=1
save v(OUTP) v(OUTN)
tran 5n 75u
let vout = v(OUTP) - v(OUTN)

* common-mode drift over the last warm-up period, read in track
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)

* held output at the end of holds 13, 14 and 15, interpolated at full precision
let held_uv = vector(3)
let k = 0
while k < 3
  let t_held = 65e-6 + k*5e-6 - 20e-9
  let before = time lt t_held
  let n = mean(before)*length(before) - 1
  let held_uv[k] = 1e6*(vout[n] + (vout[n+1] - vout[n])*(t_held - time[n])/(time[n+1] - time[n]))
  let k = k + 1
end
set numdgt=12
print cm_drift_mv held_uv[0] held_uv[1] held_uv[2]
.endc
.end
