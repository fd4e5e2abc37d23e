MOSH switch on-resistance: S1 over 0.6-1.2 V a side, S2 and S4 at VCM (DR-6; rows s1_ron_mean, s1_ron_variation)

* parameters
.param vcm = 0.9
.param vcmi = 0.45

* sources
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vcmi VCMI 0 {vcmi}

* S1: sampler in track (PH1 = PH1E = vdd, PH1B = 0, PH2 = 0, PH2B = vdd); INP at a swept level
* Ron = Re((V(INP) - V(BPP)) / I) at 10 kHz, I the mean of the current into INP and the current
* out through S3 to VCMI: the switch's own gate and junction capacitance (about 4 % of Cs) takes
* the difference, half of it at each end
Vin1 SRC1 0 dc {vcm} ac 1
Vam1 SRC1 INP1 0
Vamc1 VCMI1 VCMI 0
xtrk INP1 VCM SUMP1 SUMN1 VCM VCM VCMI1 VDD 0 VDD 0 VDD VDD 0 mosh_sampler

* S2: sampler in hold (PH2 = vdd, PH2B = 0, the rest off); OUTP at the same level, SUMx at VCMI
Vin2 SRC2 0 dc {vcm} ac 1
Vam2 SRC2 OUTP2 0
Vamc2 SUMP2 VCMI 0
xhld VCM VCM SUMP2 VCMI OUTP2 VCM VCMI 0 VDD 0 VDD 0 VDD 0 mosh_sampler

* S4: sampler in track, OUTP driven at VCM, OUTN held at VCM
Vin3 SRC3 0 dc {vcm} ac 1
Vam3 SRC3 OUTP3 0
xsht VCM VCM SUMP3 SUMN3 OUTP3 VCM VCMI VDD 0 VDD 0 VDD VDD 0 mosh_sampler

.control
set num_threads=1
* levels 0.6-1.2 V a side in 50 mV steps (13); sums and extremes kept in variables,
* since each ac run opens a new plot
set n = 0
set rsum = 0
set rmax = 0
set rmin = 1e12
set r2max = 0
foreach lev 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter Vin1 dc = $lev
  alter Vin2 dc = $lev
  ac lin 1 10k 10k
  let r1 = real(2*(v(INP1) - v(xtrk.BPP))/(i(Vam1) + i(Vamc1)))
  let r2 = real(2*(v(OUTP2) - v(xhld.BPP))/(i(Vam2) + i(Vamc2)))
  let r4 = real((v(OUTP3) - v(VCM))/i(Vam3))
  echo "s1 at $lev V: $&r1 Ohm, s2: $&r2 Ohm"
  let acc = $n + 1
  set n = "$&acc"
  let acc = $rsum + r1
  set rsum = "$&acc"
  let acc = 0.5*($rmax + r1 + abs($rmax - r1))
  set rmax = "$&acc"
  let acc = 0.5*($rmin + r1 - abs($rmin - r1))
  set rmin = "$&acc"
  let acc = 0.5*($r2max + r2 + abs($r2max - r2))
  set r2max = "$&acc"
  if $lev = 0.90
    set r2vcm = "$&r2"
    set r4vcm = "$&r4"
  end
end

* figures
let ron_mean_ohm = $rsum/$n
let ron_max_ohm = $rmax
let ron_var_ohm = $rmax - $rmin
let ron_s2_ohm = $r2vcm
let ron_s2_max_ohm = $r2max
let ron_s4_ohm = $r4vcm
echo "ron_points = $n"
echo "ron_mean_ohm = $&ron_mean_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_var_ohm = $&ron_var_ohm"
echo "ron_s2_ohm = $&ron_s2_ohm"
echo "ron_s2_max_ohm = $&ron_s2_max_ohm"
echo "ron_s4_ohm = $&ron_s4_ohm"
.endc

.end
