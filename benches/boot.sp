MOSH bootstrapped switch: Msw's VGS in track and the largest voltage across a bootstrap device (rows boot_vgs, boot_stress)

* parameters
* vpk: differential peak, 10 % over the full scale; vcmi: the bias block's 10/18 of VCM
.param vcm = 0.9
.param vcmi = 0.5
.param vpk = 0.66

* sources and loads
Vdd VDD 0 {vdd}
* VSS a named node, so the voltages across devices can be read from it
Vss VSS 0 0
Vdrv VDRV 0 {vdd}
Vcm VCM 0 {vcm}
Vcmi VCMI 0 {vcmi}

* clock: 200 kHz, track while CLK is high; the kit inverter makes CLK from CLKIN
Vclkin CLKIN 0 pulse(0 {vdd} 2.5u 0.5n 0.5n 2.4995u 5u)
xdrv CLKIN 0 0 VDRV VDRV CLK sky130_fd_sc_hd__inv_2

* input: one level a track phase, moved over 1 us in the middle of the hold before it, so that
* in hold Msw stands between one end of the range (INx) and the other (BPx, on the held output).
* Tracks at 10, 15 and 20 us read VGS at -vpk, 0 and +vpk; 20 to 35 us alternates +-vpk.
Vdiff VDIFF 0 pwl(0 0 8.25u 0 9.25u {-vpk} 13.25u {-vpk} 14.25u 0 18.25u 0 19.25u {vpk}
+ 23.25u {vpk} 24.25u {-vpk} 28.25u {-vpk} 29.25u {vpk} 33.25u {vpk} 34.25u {-vpk})
Esrcp SRCP VCM VDIFF 0 0.5
Esrcn SRCN VCM VDIFF 0 -0.5
Rsrcp SRCP INP 1k
Rsrcn SRCN INN 1k

* OTA stand-in: outputs at VCM in track, moving to the sample just taken over 0.5 us of hold;
* the summing nodes carry the OTA's input capacitance
Vheld VH 0 pwl(0 0 12.5u 0 13u {-vpk} 15u {-vpk} 15.01u 0 22.5u 0 23u {vpk} 25u {vpk} 25.01u 0
+ 27.5u 0 28u {-vpk} 30u {-vpk} 30.01u 0 32.5u 0 33u {vpk} 35u {vpk} 35.01u 0)
Eoutp OUTP VCM VH 0 0.5
Eoutn OUTN VCM VH 0 -0.5
Csump SUMP VSS 200f
Csumn SUMN VSS 200f

* circuit: the sampler on its own clock generator. The bootstrap touches only INx, BPx and the
* phases, so ideal sources stand in for the OTA, the CMFB and VCMI, and no common-mode warm-up
* is needed; Cb is full after its first hold (2.5 to 5 us), and the first track read is at 10 us.
xclk CLK PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_clkgen
xdut INP INN SUMP SUMN OUTP OUTN VCMI PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_sampler

.control
set num_threads=1
save v(VDD) v(VSS) v(INP) v(INN) v(PH1) v(PH1B) v(PH2)
save v(xdut.BPP) v(xdut.GATEP) v(xdut.BOOTTP) v(xdut.BOOTBP) v(xdut.PASSGP) v(xdut.OFFMP)
save v(xdut.BPN) v(xdut.GATEN) v(xdut.BOOTTN) v(xdut.BOOTBN) v(xdut.PASSGN) v(xdut.OFFMN)
tran 5n 35.2u
let supply = v(VDD)[0]

* Msw's VGS over the last 2 us of the tracks at -vpk, 0 and +vpk, from the gate to each side;
* a window is a 0/1 vector over time, and 10 V is added outside it so the minimum falls inside
let vgs_in_p = v(xdut.GATEP) - v(INP)
let vgs_bp_p = v(xdut.GATEP) - v(xdut.BPP)
let vgs_in_n = v(xdut.GATEN) - v(INN)
let vgs_bp_n = v(xdut.GATEN) - v(xdut.BPN)
set level = ( m0p66 0 p0p66 )
set start = ( 10.5u 15.5u 20.5u )
set stop = ( 12.495u 17.495u 22.495u )
let vgs_low = supply
foreach k 1 2 3
  let window = (time gt $start[$k]) * (time lt $stop[$k])
  foreach side in_p bp_p in_n bp_n
    let low = vecmin(vgs_$side + 10*(1 - window))
    echo "vgs_$level[$k]_$side = $&low"
    if low < vgs_low
      let vgs_low = low
    end
  end
end
let vgs_min_ratio = vgs_low/supply

* largest |VGS|, |VGD|, |VDS| of every bootstrap device and Msw over three whole periods at
* +-vpk (20 to 35 us, each edge included); one entry a device: name, drain, gate, source.
* The same without the first 50 ns after each CLK edge is printed beside it.
set dev = ( xmswp xchgp xbotp xinp xinkp xpassp xpupp xkickp xpgp xoffap xoffbp xprepp )
set drn = ( INP VDD xdut.BOOTBP xdut.BOOTBP xdut.BOOTBP xdut.BOOTTP xdut.PASSGP xdut.PASSGP xdut.PASSGP xdut.GATEP xdut.OFFMP xdut.OFFMP )
set gat = ( xdut.GATEP xdut.GATEP PH2 xdut.GATEP PH1 xdut.PASSGP PH1 PH1 xdut.GATEP VDD PH1B PH1B )
set src = ( xdut.BPP xdut.BOOTTP VSS INP INP xdut.GATEP VDD xdut.BOOTBP xdut.BOOTBP xdut.OFFMP VSS VDD )
set devn = ( xmswn xchgn xbotn xinn xinkn xpassn xpupn xkickn xpgn xoffan xoffbn xprepn )
set drnn = ( INN VDD xdut.BOOTBN xdut.BOOTBN xdut.BOOTBN xdut.BOOTTN xdut.PASSGN xdut.PASSGN xdut.PASSGN xdut.GATEN xdut.OFFMN xdut.OFFMN )
set gatn = ( xdut.GATEN xdut.GATEN PH2 xdut.GATEN PH1 xdut.PASSGN PH1 PH1 xdut.GATEN VDD PH1B PH1B )
set srcn = ( xdut.BPN xdut.BOOTTN VSS INN INN xdut.GATEN VDD xdut.BOOTBN xdut.BOOTBN xdut.OFFMN VSS VDD )
set terminals = ( vgs vgd vds )
let whole = (time gt 19.9u) * (time lt 35.1u)
let quiet = whole
foreach edge 20u 22.5u 25u 27.5u 30u 32.5u 35u
  let quiet = quiet * (1 - (time gt $edge) * (time lt $edge + 50n))
end
let stress = 0
let over_longest = 0
let stress_quiet = 0
set stress_at = none
set stress_quiet_at = none
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  foreach pair 1 2 3
    if $pair = 1
      let across_p = abs(v($gat[$k]) - v($src[$k]))
      let across_n = abs(v($gatn[$k]) - v($srcn[$k]))
    end
    if $pair = 2
      let across_p = abs(v($gat[$k]) - v($drn[$k]))
      let across_n = abs(v($gatn[$k]) - v($drnn[$k]))
    end
    if $pair = 3
      let across_p = abs(v($drn[$k]) - v($src[$k]))
      let across_n = abs(v($drnn[$k]) - v($srcn[$k]))
    end
    let high_p = vecmax(across_p*whole)
    let high_n = vecmax(across_n*whole)
    if high_p > stress
      let stress = high_p
      set stress_at = "$dev[$k] $terminals[$pair]"
    end
    if high_n > stress
      let stress = high_n
      set stress_at = "$devn[$k] $terminals[$pair]"
    end
    let over_p = integ((across_p gt supply + 0.01)*whole)
    let over_n = integ((across_n gt supply + 0.01)*whole)
    let over_time = vecmax(over_p)
    if vecmax(over_n) > over_time
      let over_time = vecmax(over_n)
    end
    if over_time > over_longest
      let over_longest = over_time
    end
    let quiet_p = vecmax(across_p*quiet)
    let quiet_n = vecmax(across_n*quiet)
    if quiet_p > stress_quiet
      let stress_quiet = quiet_p
      set stress_quiet_at = "$dev[$k] $terminals[$pair]"
    end
    if quiet_n > stress_quiet
      let stress_quiet = quiet_n
      set stress_quiet_at = "$devn[$k] $terminals[$pair]"
    end
  end
end
let stress_ratio = stress/supply
let stress_quiet_ratio = stress_quiet/supply

* for the record: Cb's voltage, the highest gate and the lowest bottom plate, whose junctions
* to the substrate conduct below VSS
let cb_max_v = vecmax((v(xdut.BOOTTP) - v(xdut.BOOTBP))*whole)
let gate_max_v = vecmax(v(xdut.GATEP)*whole)
let bottom_min_v = vecmin(v(xdut.BOOTBP) + 10*(1 - whole))
echo "cb_max_v = $&cb_max_v"
echo "gate_max_v = $&gate_max_v"
echo "bottom_min_v = $&bottom_min_v"
echo "stress_quiet_ratio = $&stress_quiet_ratio"
* longest time any one terminal pair of one device stands 10 mV or more over VDD in the three
* periods; devices that rest at VDD itself (the charger in hold, for one) are not counted
let over_vdd_ns = 1e9*over_longest
echo "over_vdd_ns = $&over_vdd_ns"
echo "stress_quiet_at: $stress_quiet_at"

* figures
echo "vgs_min_v = $&vgs_low"
echo "vgs_min_ratio = $&vgs_min_ratio"
echo "stress_v = $&stress"
echo "stress_ratio = $&stress_ratio"
echo "stress_at: $stress_at"
.endc
.end
