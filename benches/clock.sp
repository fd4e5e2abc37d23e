MOSH phases: early gap t_e, non-overlap t_no and hold window at S2's gates, clock-generator current (DR-4; rows early_gap, non_overlap, hold_window)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9
.param vcmi = 0.45

* sources and loads
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u
Rsrcp VCM INP 1k
Rsrcn VCM INN 1k
xsarp OUTP 0 sar_load
xsarn OUTN 0 sar_load

* clock: 200 kHz, track while CLK is high; the kit inverter makes CLK from CLKIN
Vdrv VDRV 0 {vdd}
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* circuit: the phases are read on the whole circuit
xdut VDD 0 INP INN OUTP OUTN CLK IBIAS VCM mosh_top

* replica for the current: a second clock generator on its own supply, driving the same
* switch gates (a sampler and a CMFB) with their analog pins on quiet sources
Vck VDDCK 0 {vdd}
Vcmir VCMIR 0 {vcmi}
xclkr CLK PH1R PH1BR PH1ER PH2R PH2BR VDDCK 0 mosh_clkgen
xsampr INP INN SUMPR SUMNR VCM VCM VCMIR PH1R PH1BR PH1ER PH2R PH2BR VDD 0 mosh_sampler
xcmfbr VCM VCM VCM VCM VCM PH1R PH1BR PH2R PH2BR VDD 0 mosh_cmfb

.control
set num_threads=1
save v(CLK) v(xdut.PH1) v(xdut.PH1B) v(xdut.PH1E) v(xdut.PH2B) v(xdut.xsamp.FLIP) v(xdut.xsamp.FLIPB)
+ i(Vck) v(VDD)
tran 1n 12.6u
let vd = v(VDD)[0]
let lo = 0.1*vd
let hi = 0.9*vd

* S2's gates: PH2B on the weak device, FLIP and FLIPB on the main one, made inside the sampler

* falling CLK edge at 7.5 us: the sample, then the flip
meas tran e_f10 when v(xdut.PH1E)=$&lo fall=1 td=7.4u
meas tran p1_f90 when v(xdut.PH1)=$&hi fall=1 td=7.4u
meas tran p1_f10 when v(xdut.PH1)=$&lo fall=1 td=7.4u
meas tran p1b_r10 when v(xdut.PH1B)=$&lo rise=1 td=7.4u
meas tran p1b_r90 when v(xdut.PH1B)=$&hi rise=1 td=7.4u
meas tran p2b_f90 when v(xdut.PH2B)=$&hi fall=1 td=7.4u
meas tran p2b_f10 when v(xdut.PH2B)=$&lo fall=1 td=7.4u
meas tran fl_r10 when v(xdut.xsamp.FLIP)=$&lo rise=1 td=7.4u
meas tran fl_r90 when v(xdut.xsamp.FLIP)=$&hi rise=1 td=7.4u
meas tran flb_f90 when v(xdut.xsamp.FLIPB)=$&hi fall=1 td=7.4u
meas tran flb_f10 when v(xdut.xsamp.FLIPB)=$&lo fall=1 td=7.4u

* rising CLK edge at 10 us: back to track
meas tran p2b_r10 when v(xdut.PH2B)=$&lo rise=1 td=9.9u
meas tran p2b_r90 when v(xdut.PH2B)=$&hi rise=1 td=9.9u
meas tran fl_f90 when v(xdut.xsamp.FLIP)=$&hi fall=1 td=9.9u
meas tran fl_f10 when v(xdut.xsamp.FLIP)=$&lo fall=1 td=9.9u
meas tran flb_r10 when v(xdut.xsamp.FLIPB)=$&lo rise=1 td=9.9u
meas tran flb_r90 when v(xdut.xsamp.FLIPB)=$&hi rise=1 td=9.9u
meas tran e_r10 when v(xdut.PH1E)=$&lo rise=1 td=9.9u
meas tran p1_r10 when v(xdut.PH1)=$&lo rise=1 td=9.9u
meas tran p1b_f90 when v(xdut.PH1B)=$&hi fall=1 td=9.9u
let mid = 0.5*vd
meas tran clk_r50 when v(CLK)=$&mid rise=1 td=9.9u

* replica current over one whole period, both edges inside
meas tran ick avg i(Vck) from=6u to=11u

* figures
let t_e_ns = 1e9*(min(p1_f90, p1b_r10) - e_f10)
* S2 starts to close with its weak device, and it is open once its last gate is
let s2_closing = min(min(p2b_f90, fl_r10), flb_f90)
let s2_opening = min(min(p2b_r10, fl_f90), flb_r10)
let s2_open = max(max(p2b_r90, fl_f10), flb_r90)
let t_no_fall_ns = 1e9*(s2_closing - max(p1_f10, p1b_r90))
let t_no_rise_ns = 1e9*(min(min(e_r10, p1_r10), p1b_f90) - s2_open)
let t_no_ns = min(t_no_fall_ns, t_no_rise_ns)

* hold window: from the weak device fully on, which closes the loop, to S2 starting to open;
* the main device's share, fully on at both gates, goes beside it for the record
let hold_us = 1e6*(s2_opening - p2b_f10)
let hold_main_us = 1e6*(s2_opening - max(fl_r90, flb_f10))
let t_flip_ns = 1e9*(flb_f10 - p2b_f10)
let iclk_ua = -1e6*ick

* output interface: the held output stays driven until S2 starts to open, and S4 then
* shorts it; the SAR's sampling switch must be open before CLK rises
let t_out_valid_ns = 1e9*(s2_opening - clk_r50)
let t_reset_ns = 1e9*(min(p1_r10, p1b_f90) - clk_r50)
echo "t_e_ns = $&t_e_ns"
echo "t_no_fall_ns = $&t_no_fall_ns"
echo "t_no_rise_ns = $&t_no_rise_ns"
echo "t_no_ns = $&t_no_ns"
echo "hold_us = $&hold_us"
echo "hold_main_us = $&hold_main_us"
echo "t_flip_ns = $&t_flip_ns"
echo "iclk_ua = $&iclk_ua"
echo "t_out_valid_ns = $&t_out_valid_ns"
echo "t_reset_ns = $&t_reset_ns"
.endc

.end
