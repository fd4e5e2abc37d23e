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

* Msw's threshold at the corner, from a replica of its size biased as Msw is at the turn-off:
* source at the lowest input of the bench, 50 mV across. Vth rises with the source's level
* (body effect), so this lowest threshold, applied at every level, asks the gate to fall furthest.
Vreps REPS 0 {vcm - vpk/2}
Vrepg REPG REPS 0.45
Vrepd REPD REPS 0.05
xrep REPD REPG REPS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* circuit: the sampler on its own clock generator. The bootstrap touches only INx, BPx and the
* phases, so ideal sources stand in for the OTA, the CMFB and VCMI, and no common-mode warm-up
* is needed; Cb is full after its first hold (2.5 to 5 us), and the first track read is at 10 us.
xclk CLK PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_clkgen
xdut INP INN SUMP SUMN OUTP OUTN VCMI PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_sampler

.control
set num_threads=1
save v(VDD) v(VSS) v(INP) v(INN) v(PH1) v(PH1B) v(PH2) @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
save v(xdut.BPP) v(xdut.GATEP) v(xdut.BOOTTP) v(xdut.BOOTBP) v(xdut.PASSGP) v(xdut.OFFMP) v(xdut.PH1DP)
save v(xdut.BPN) v(xdut.GATEN) v(xdut.BOOTTN) v(xdut.BOOTBN) v(xdut.PASSGN) v(xdut.OFFMN) v(xdut.PH1DN)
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
* +-vpk (20 to 35 us, each edge included); one entry a device: name, drain, gate, source, and
* 1 for a 5 V device. The 1.8 V devices are judged against VDD, the 5 V ones against their
* own rating. The 1.8 V figure without the first 50 ns after each CLK edge is printed beside it.
set dev = ( xmswp xchgp xbotp xinp xinkp xpassp xpupp xkickp xpgp xdlynp xdlypp xoffap xoffbp xprepp xloadp )
set drn = ( INP VDD xdut.BOOTBP xdut.BOOTBP xdut.BOOTBP xdut.BOOTTP xdut.PASSGP xdut.PASSGP xdut.PASSGP xdut.PH1DP xdut.PH1DP xdut.GATEP xdut.OFFMP VDD VSS )
set gat = ( xdut.GATEP xdut.GATEP PH2 xdut.GATEP xdut.PH1DP xdut.PASSGP xdut.PH1DP xdut.PH1DP xdut.GATEP PH1B PH1B VDD PH1B PH1 xdut.PH1DP )
set src = ( xdut.BPP xdut.BOOTTP VSS INP INP xdut.GATEP VDD xdut.BOOTBP xdut.BOOTBP VSS VDD xdut.OFFMP VSS xdut.OFFMP VSS )
set devn = ( xmswn xchgn xbotn xinn xinkn xpassn xpupn xkickn xpgn xdlynn xdlypn xoffan xoffbn xprepn xloadn )
set drnn = ( INN VDD xdut.BOOTBN xdut.BOOTBN xdut.BOOTBN xdut.BOOTTN xdut.PASSGN xdut.PASSGN xdut.PASSGN xdut.PH1DN xdut.PH1DN xdut.GATEN xdut.OFFMN VDD VSS )
set gatn = ( xdut.GATEN xdut.GATEN PH2 xdut.GATEN xdut.PH1DN xdut.PASSGN xdut.PH1DN xdut.PH1DN xdut.GATEN PH1B PH1B VDD PH1B PH1 xdut.PH1DN )
set srcn = ( xdut.BPN xdut.BOOTTN VSS INN INN xdut.GATEN VDD xdut.BOOTBN xdut.BOOTBN VSS VDD xdut.OFFMN VSS xdut.OFFMN VSS )
set thick = ( 0 1 0 0 0 0 0 0 0 0 0 1 0 0 0 )
set terminals = ( vgs vgd vds )
let whole = (time gt 19.9u) * (time lt 35.1u)
let quiet = whole
foreach edge 20u 22.5u 25u 27.5u 30u 32.5u 35u
  let quiet = quiet * (1 - (time gt $edge) * (time lt $edge + 50n))
end
let stress = 0
let stress_5v = 0
let over_longest = 0
let stress_quiet = 0
set stress_at = none
set stress_5v_at = none
set stress_quiet_at = none
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
    if $thick[$k] = 1
      if high_p > stress_5v
        let stress_5v = high_p
        set stress_5v_at = "$dev[$k] $terminals[$pair]"
      end
      if high_n > stress_5v
        let stress_5v = high_n
        set stress_5v_at = "$devn[$k] $terminals[$pair]"
      end
    else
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
end
let stress_ratio = stress/supply
let stress_quiet_ratio = stress_quiet/supply

* 5 V devices against 5.5 V, the gate's figure in "Operating Voltages where SPICE models are
* valid" of the 5.0V/10.5V NMOS FET and PMOS FET (SkyWater SKY130 PDK documentation, Device
* Details): |VGS| up to 5.5 V, |VDS| up to 11.0 V, |VBS| up to 5.5 V. The gate's figure is the
* lower, so it is applied to all three pairs.
let rating_5v = 5.5
let stress_5v_ratio = stress_5v/rating_5v

* Msw off before S2 closes: at each turn-off, the time from GATEx falling through Msw's
* threshold above the lower of INx and BPx to PH2 rising through 10 %, both sides. The fall is
* the first time step after the gate last stands above, so a gate that never rose passes.
let msw_vth = vecmin(@m.xrep.msky130_fd_pr__nfet_01v8_lvt[vth])
let ph2_frac = v(PH2)/supply
let off_p = v(xdut.GATEP) - (v(INP) + v(xdut.BPP) - abs(v(INP) - v(xdut.BPP)))/2 - msw_vth
let off_n = v(xdut.GATEN) - (v(INN) + v(xdut.BPN) - abs(v(INN) - v(xdut.BPN)))/2 - msw_vth
let turnoff_lead = 1
foreach edge 22.4u 27.4u 32.4u
  let ph2_at = 0
  meas tran ph2_at when ph2_frac=0.1 rise=1 from=$edge
  let span = (time gt $edge) * (time lt ph2_at + 100n)
  foreach side p n
    let last_on = vecmax(time*(off_$side gt 0)*span)
    let gate_off_at = vecmin(time + (time le last_on) + (1 - span))
    let lead = ph2_at - gate_off_at
    if lead < turnoff_lead
      let turnoff_lead = lead
    end
  end
end
let turnoff_lead_ns = 1e9*turnoff_lead

* input kick at each turn-off: largest move of INx within 50 ns after PH1 falls, from its
* level 20 ns before
let in_kick = 0
foreach edge 22.4u 27.4u 32.4u
  let ph1_at = 0
  meas tran ph1_at when v(PH1)=$&supply/2 fall=1 from=$edge
  let before_at = ph1_at - 20n
  let after = (time gt ph1_at) * (time lt ph1_at + 50n)
  foreach node INP INN
    let before = 0
    meas tran before find v($node) at=$&before_at
    let kick = vecmax(abs(v($node) - before)*after)
    if kick > in_kick
      let in_kick = kick
    end
  end
end
let in_kick_mv = 1e3*in_kick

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
echo "msw_vth_v = $&msw_vth"
echo "in_kick_mv = $&in_kick_mv"
echo "turnoff_lead_ns = $&turnoff_lead_ns"
echo "stress_5v_v = $&stress_5v"
echo "stress_5v_ratio = $&stress_5v_ratio"
echo "stress_5v_at: $stress_5v_at"
.endc
.end
