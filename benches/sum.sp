MOSH VCMI and the lowest summing node over the hold, S1 release and flip, at +-vpk (rows vcmi, sum_floor)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9
* differential peak of the alternating input: 10 % over the full scale for the rows
.param vpk = 0.66

* sources and loads
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* clock: 200 kHz, track while CLK is high
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: alternating -vpk and +vpk, changed as each track phase starts
Vdiff VD 0 pwl(0 {-vpk} 5u {-vpk} 5.01u {vpk} 10u {vpk} 10.01u {-vpk} 15u {-vpk} 15.01u {vpk}
+ 20u {vpk} 20.01u {-vpk} 25u {-vpk} 25.01u {vpk} 30u {vpk} 30.01u {-vpk} 35u {-vpk} 35.01u {vpk}
+ 40u {vpk} 40.01u {-vpk} 45u {-vpk} 45.01u {vpk} 50u {vpk} 50.01u {-vpk} 55u {-vpk} 55.01u {vpk}
+ 60u {vpk} 60.01u {-vpk} 65u {-vpk} 65.01u {vpk})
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
save v(OUTP) v(OUTN) v(xdut.SUMP) v(xdut.SUMN) v(xdut.VCMI)
tran 5n 70u

* common-mode drift over the last warm-up period, read in track
meas tran cm11 find v(OUTP) at=57.48u
meas tran cm10 find v(OUTP) at=52.48u
let cm_drift_mv = 1e3*abs(cm11 - cm10)
echo "cm_drift_mv_last_warmup = $&cm_drift_mv"

* VCMI at the end of a track phase; the summing nodes over two holds, one of each sign
meas tran vcmi find v(xdut.VCMI) at=67.48u
meas tran sump_min min v(xdut.SUMP) from=62.5u to=65u
meas tran sumn_min min v(xdut.SUMN) from=62.5u to=65u
meas tran sump_min2 min v(xdut.SUMP) from=67.5u to=70u
meas tran sumn_min2 min v(xdut.SUMN) from=67.5u to=70u
let lowest = sump_min
if sumn_min < lowest
  let lowest = sumn_min
end
if sump_min2 < lowest
  let lowest = sump_min2
end
if sumn_min2 < lowest
  let lowest = sumn_min2
end
let sum_min_mv = 1e3*lowest

* figures
if cm_drift_mv < 1
  echo "vcmi_v = $&vcmi"
  echo "sum_min_mv = $&sum_min_mv"
else
  echo "common-mode drift above 1 mV over the last warm-up period: no figure"
end
.endc
.end
