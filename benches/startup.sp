MOSH start-up: held error of +0.6 V in the hold ending 100 us after a 10 us supply ramp (row startup)

* include
.include cells/mosh_top.spice
.include benches/sar_load.spice

* parameters
.param vcm = 0.9

* sources and loads: supply ramps from 0 V; clock, bias current and input run from the start
Vdd VDD 0 pwl(0 0 10u {vdd})
Vcm VCM 0 {vcm}
Ibias VDD IBIAS 1u

* clock: 200 kHz, track while CLK is high; the driver shares the ramping supply
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_2

* input: +0.6 V differential throughout
Vdiff VD 0 0.6
Esrcp SRCP VCM VD 0 0.5
Esrcn SRCN VCM VD 0 -0.5
Rsrcp SRCP INP 1k
Rsrcn SRCN INN 1k
xsarp OUTP 0 sar_load
xsarn OUTN 0 sar_load

* circuit
xdut VDD 0 INP INN OUTP OUTN CLK IBIAS VCM mosh_top

.control
set num_threads=1
save v(OUTP) v(OUTN) v(SRCP) v(SRCN)
* longest step 2 ns: at ff_cold, 0.8 us into the ramp, the default one ended the run with a
* time step too small once the bootstrapped switch was in (doc/failures.md)
tran 5n 100u 0 2n
let vout = v(OUTP) - v(OUTN)
let vin = v(SRCP) - v(SRCN)

* the hold from 97.5 to 100 us
meas tran vi find vin at=97.5u
meas tran vo find vout at=99.98u
meas tran vocm find v(OUTP) at=97.48u
let err_mv = 1e3*abs(vo - vi)

* figures
echo "err_mv = $&err_mv"
.endc
.end
