* mosh_sampler: bottom-plate sampling network with bootstrapped input switches

.subckt mosh_sampler INP INN SUMP SUMN OUTP OUTN VCMI PH1 PH1B PH1E PH2 PH2B VDD VSS

* Cs P: 3 pF as 4 x 750 fF, 2 fF/um2 x (19.22 + 0.15 um)^2; top plate (c0) on SUMP
xcsp1 SUMP BPP sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsp2 SUMP BPP sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsp3 SUMP BPP sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsp4 SUMP BPP sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22

* Cs N
xcsn1 SUMN BPN sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsn2 SUMN BPN sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsn3 SUMN BPN sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsn4 SUMN BPN sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22

* S1 P: transmission gate beside Msw, INP to BPP in track. Msw carries the input while it is
* on; S1 carries the whole range whenever Msw is off, for example with the clock stopped in track
* W = 10 um: the NMOS half takes the lower part of the range. Its channel charge lands on the
* floating BPP when PH1 falls and moves SUMP through Cs; that charge is what the ordering
* faults (S3 opening last or late) act on, so it is no wider
xs1np INP PH1 BPP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W = 30 um: the PMOS half takes the upper part; S1 alone reads 514 Ohm mean and 553 Ohm
* variation at ss_cold, the figures that hold while Msw is off
xs1pp INP PH1B BPP VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* S1 N
xs1nn INN PH1 BPN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1pn INN PH1B BPN VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Msw P: bootstrapped input switch beside S1, INP to BPP in track
* W = 10 um, L = 0.15: about 150 Ohm at ss_cold with VGS ~ 0.9 VDD, flat but for body effect;
* L at minimum, since its gate load sets the size of Cb
xmswp INP GATEP BPP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bootstrap P: Cb charged to VDD in hold, put between INP and GATEP in track
* Cb = 400 fF (14 x 14 um): C_G ~ 35 fF, C_par ~ 8 fF, so Cb >= 4 C_G + 5 C_par Vin/VDD = 170 fF;
* VGS = (Cb VDD - C_par Vin) / (Cb + C_G) stays above 0.9 VDD
xcbp BOOTTP BOOTBP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* charger: PMOS, gate on GATEP, well on the boosted plate; an NMOS would reach only 0.95 V at ss_cold.
* A 5 V device, since its VSG passes VDD while the gate falls under a still boosted plate.
* W = 6 um: at turn-off the plate must follow the gate down, or xpassp stands VDD plus the
* floating bottom plate across drain and source (1.28 VDD at W = 1 um, 1.04 at 3 um, ss_cold)
xchgp VDD GATEP BOOTTP BOOTTP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bottom plate to VSS on PH2, after the gate is off, so the input is never pulled down through Mx.
* W = 0.5 um: the plate steps down from what Cb lost to the gate in track, and the top plate
* follows until the charger catches it; at W = 1 um that dip pulled GATEP 28 mV below VSS
* through the charger's channel
xbotp BOOTBP PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bottom plate onto the input in track; xink pulls it up as the boost starts, so it never
* floats below VSS while Cb shares its charge with the gate
xinp BOOTBP GATEP INP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinkp BOOTBP PH1DP INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass PMOS, boosted plate onto the gate; its gate PASSGP sits at VDD in hold, on the input in track
xpassp BOOTTP PASSGP GATEP BOOTTP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpupp PASSGP PH1DP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PASSGP to the bottom plate: PH1DP starts the boost, the boosted gate finishes it above VDD - Vth
xkickp PASSGP PH1DP BOOTBP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpgp PASSGP GATEP BOOTBP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost phase PH1DP, PH1B inverted here. The boost must wait until PH1B has released the
* gate from the off stack; started on PH1, it lifted the plate while the stack still held
* the gate at VSS, and xpassp stood 1.17 VDD across drain and source.
xdlynp PH1DP PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PH1DP is a small net beside the boosted ones: the rising plate and gate in track, and PH1B's
* edge through this inverter at turn-off, lifted it 40 mV over VDD. W = 3 um holds it at VDD,
* and xloadp, about 50 fF of gate, takes the rest of the kick
xdlypp PH1DP PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadp VSS PH1DP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=1.8 as=1.8 pd=7.2 ps=7.2

* gate to VSS in hold through two NMOS. The upper one is a 5 V device: when PH1B rises it
* holds the boosted gate less VSS, up to 2.9 V, for a few ns. W/L = 2/0.5: the gate falls below
* Msw's threshold 2.9 ns before PH2 rises at ff_cold, and holds it at VSS while PH2 empties the
* bottom plate (at 1 um it went 21 mV below, ss_hot). xprep, an NMOS on PH1, holds the middle
* near VDD - Vth in track, so the lower one never sits at VDD when PH1B's edge kicks it.
xoffap GATEP VDD OFFMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffbp OFFMP PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprepp VDD PH1 OFFMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Msw N and its bootstrap
xmswn INN GATEN BPN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbn BOOTTN BOOTBN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xchgn VDD GATEN BOOTTN BOOTTN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbotn BOOTBN PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinn BOOTBN GATEN INN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinkn BOOTBN PH1DN INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassn BOOTTN PASSGN GATEN BOOTTN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpupn PASSGN PH1DN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkickn PASSGN PH1DN BOOTBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpgn PASSGN GATEN BOOTBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlynn PH1DN PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlypn PH1DN PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadn VSS PH1DN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=1.8 as=1.8 pd=7.2 ps=7.2
xoffan GATEN VDD OFFMN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffbn OFFMN PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprepn VDD PH1 OFFMN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S2 P: flip, BPP to OUTP in hold, in two steps
* W = 3 / 6 um: 3.7 kOhm at most over 0.6-1.2 V at ss_cold (budget 10 kOhm); on FLIP and
* FLIPB, so it closes 60-190 ns after the weak device below
xs2np BPP FLIP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pp BPP FLIPB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak device on PH2B: W/L = 0.5/0.5 um brings the plate to the output over some 30 ns, while
* the OTA already slews after it, so SUMP dips less. A PMOS, because on the falling plate its
* source is the plate itself (0.9-1.34 V); an NMOS there would have 0.7 V of drive at ss_cold
xs2wp BPP PH2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* S2 N
xs2nn BPN FLIP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pn BPN FLIPB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2wn BPN PH2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* flip delay, shared by both sides
* FLIP rises slowly once PH2B falls and is pulled down at once when PH2B rises, so S2 still
* opens within two gate delays at CLK rising. The main NMOS gates ride on the ramp itself.
* hvt, L = 5 um: FLIPB falls 63 ns after PH2B at ff_cold, where the delay is shortest and
* where the floor needs about 35 ns; 186 ns at ss_cold
xflsp FLIP PH2B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.252 as=0.252 pd=2.04 ps=2.04
* W = 2 um: FLIP's load, about 190 fF with its rails, down within 1 ns at ff_cold (0.42 um: t_no 1.64 ns)
xflrn FLIP PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.8 as=1.8 pd=5.8 ps=5.8
* MOS capacitor, about 80 fF: inverted over the ramp above Vth
xflcn VSS FLIP VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=2.8 ad=2.04 as=2.04 pd=8 ps=8
* FLIPB: the main PMOS gates and their rails
xflbn FLIPB FLIP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.9 as=0.9 pd=3.8 ps=3.8
xflbp FLIPB FLIP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.8 as=1.8 pd=5.8 ps=5.8

* S4: output short in track, every hold starts from zero differential
* W = 0.5 / 1 um: 22 kOhm at VCM, ss_cold (budget 100 kOhm); least gate load
xs4n OUTP PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p OUTP PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3: top plates to VCMI in track; opens first, at a fixed voltage
* W = 0.5 um, L = 0.15: 5.2 kOhm at ss_cold (>= 1.1 V gate drive); small charge and leakage on SUMx
xs3p SUMP PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3n SUMN PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends mosh_sampler
