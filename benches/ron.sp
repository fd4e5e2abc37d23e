MOSH input switch on-resistance in track, S2 and S4 at DC levels (DR-6, BR-4; rows s1_ron_mean, s1_ron_variation, s2_ron, s4_ron)

* parameters
.param vcm = 0.9
.param vcmi = 0.45
.param tclk = 2u
.param gap = 4n
.param level_first = 0.45
.param level_step = 0.025
.param levels = 37
.param tone_hz = 10meg
.param tone_v = 20m
.csparam period = {tclk}
.csparam count = {levels}
.csparam ftone = {tone_hz}
.csparam tstop = {(levels + 1)*tclk}
.csparam supply = {vdd}
.csparam common = {vcm}

* staircase index: one warm-up period, then a step by one a quarter period into every hold,
* each step a 10 ns ramp, since a B source sets no breakpoints
.func stair(u) {max(0, floor(u) + min(1, (u - floor(u))*tclk/10n) - 2)}

* sources
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vcmi VCMI 0 {vcmi}

* phases: hold in the first half of each period, track in the second. Each inverter gets
* the complement of its phase. At the end of track PH1E falls, PH1 and PH1B follow one gap
* later and PH2 rises one gap after that; the start of track runs the other way round.
* Vstate at vdd turns every input over, so the AC runs below see the track state.
Vstate TRACK 0 0
Estate UNTRACK 0 TRACK 0 -1
Vph1e PH1EIN UNTRACK pulse({vdd} 0 {tclk/2 + gap} 0.5n 0.5n {tclk/2 - gap - 0.5n} {tclk})
Vph1 PH1IN UNTRACK pulse({vdd} 0 {tclk/2 + 2*gap} 0.5n 0.5n {tclk/2 - gap - 0.5n} {tclk})
Vph1b PH1BIN TRACK pulse(0 {vdd} {tclk/2 + 2*gap} 0.5n 0.5n {tclk/2 - gap - 0.5n} {tclk})
Vph2 PH2IN TRACK pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2 + 2*gap - 0.5n} {tclk})
Vph2b PH2BIN UNTRACK pulse({vdd} 0 {tclk/2} 0.5n 0.5n {tclk/2 + 2*gap - 0.5n} {tclk})
xdph1e PH1EIN 0 0 VDD VDD PH1E sky130_fd_sc_hd__inv_2
xdph1 PH1IN 0 0 VDD VDD PH1 sky130_fd_sc_hd__inv_2
xdph1b PH1BIN 0 0 VDD VDD PH1B sky130_fd_sc_hd__inv_2
xdph2 PH2IN 0 0 VDD VDD PH2 sky130_fd_sc_hd__inv_2
xdph2b PH2BIN 0 0 VDD VDD PH2B sky130_fd_sc_hd__inv_2

* input: the staircase with a small tone on top, straight into INP
Blev LEVEL 0 v = {level_first} + {level_step}*stair(time/{tclk} - 0.25)
Vtone SRC LEVEL sin(0 {tone_v} {tone_hz})
Vamin SRC INP 0
Vams3 VCMIS VCMI 0

* outputs at VCM; OUTP driven for the AC runs, SUMP tied to VCMI only for S2's
Vout SRCOUT 0 dc {vcm} ac 1
Vamout SRCOUT OUTP 0
Rtie SUMP TIE 1e15
Vamtie TIE VCMI 0
xdut INP VCM SUMP SUMN OUTP VCM VCMIS PH1 PH1B PH1E PH2 PH2B VDD 0 mosh_sampler

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* S2 in hold at each level from 0.6 to 1.2 V in 50 mV steps, then S4 in track at VCM.
* Ron as in track: the switch's own capacitance takes the difference of its two currents.
setplot new
set store = $curplot
let s2_level = vector(13)
let ron_s2 = vector(13)
let ron_s4 = vector(13)
alter Rtie = 1m
let k = 0
while k < 13
  alter Vout dc = 0.6 + 0.05*k
  ac lin 1 10k 10k
  set acplot = $curplot
  let r2 = real(2*(v(OUTP) - v(xdut.BPP))/(i(Vamout) + i(Vamtie) + i(Vams3)))
  setplot $store
  let s2_level[k] = 0.6 + 0.05*k
  let ron_s2[k] = {$acplot}.r2
  destroy $acplot
  let k = k + 1
end
alter Rtie = 1e15
alter Vout dc = $&common
alter Vstate dc = $&supply
ac lin 1 10k 10k
set acplot = $curplot
let r4 = real((v(OUTP) - v(VCM))/i(Vamout))
setplot $store
let ron_s4 = {$acplot}.r4 + 0*ron_s2
destroy $acplot
setscale s2_level
wrdata ron_ac.txt ron_s2 ron_s4
alter Vstate dc = 0

* S1 and Msw: one transient over the staircase, at most 2 ns a step (50 a tone cycle)
save v(LEVEL) v(INP) v(xdut.BPP) v(SUMP) i(Vamin) i(Vams3)
tran 2n $&tstop
let lev = v(LEVEL)
let vin = v(INP)
let vbp = v(xdut.BPP)
let vsum = v(SUMP)
let iin = i(Vamin)
let is3 = i(Vams3)

* the last five tone cycles of each track, ending 10 ns before PH1E falls, on a uniform grid
let cycles = 5
let points = 50
let samples = cycles*points
let index = vector(count*samples)
let window = floor(index/samples)
let grid = (window + 2)*period - 10n - cycles/ftone + (index - window*samples)/(ftone*points)
let tone = ftone

set tranplot = $curplot
setplot new
let time = {$tranplot}.grid
setscale time
let level = interpolate({$tranplot}.lev)
let tone_hz = {$tranplot}.tone + 0*time
let v_in = interpolate({$tranplot}.vin)
let v_bp = interpolate({$tranplot}.vbp)
let v_sum = interpolate({$tranplot}.vsum)
let i_in = interpolate({$tranplot}.iin)
let i_s3 = interpolate({$tranplot}.is3)
wrdata ron_track.txt level tone_hz v_in v_bp v_sum i_in i_s3
.endc

.end
