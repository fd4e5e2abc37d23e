MOSH model: S1 on-resistance and the capacitance it charges, against input level, in track

* parameters
.param vcm = 0.9
.param vcmi = 0.45

* sources
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vcmi VCMI 0 {vcmi}

* sampler in track (PH1 = PH1E = vdd, PH2 = 0); INP at a swept level, INN and the outputs at VCM
* Ron = Re((V(INP) - V(BPP)) / I) at 10 kHz with I the mean of the current in at INP and the
* current out through S3, since the switch's own capacitance takes the difference, half at
* each end. C_in = Im(I_INP)/(w V) is all that the source charges (Cs, bottom plate, junctions);
* Cs = Im(I_S3)/(w V(BPP)), as SUMP is held at VCMI.
Vin SRC 0 dc {vcm} ac 1
Vamin SRC INP 0
Vamcm VCMIS VCMI 0
xtrk INP VCM SUMP SUMN VCM VCM VCMIS VDD 0 VDD 0 VDD VDD 0 mosh_sampler

.control
set num_threads=1
let f = 10e3
let w = 2*pi*f
foreach level 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.225 1.250
  alter Vin dc = $level
  ac lin 1 10k 10k
  let ron = real(2*(v(INP) - v(xtrk.BPP))/(i(Vamin) + i(Vamcm)))
  let c_in = imag(i(Vamin))/(const.w*abs(v(INP)))
  let c_s = imag(i(Vamcm))/(const.w*abs(v(xtrk.BPP)))
  print $level ron c_in c_s
end
.endc
.end
