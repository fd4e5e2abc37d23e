* mosh_sampler: bottom-plate sampling network of the flip-around track-and-hold
*
* Ports (in order):
*   INP, INN     in    input a side, 0.6-1.2 V (VCM 0.9 V), through the 1 kOhm source resistor
*   SUMP, SUMN   inout top plates: SUMP to the OTA's INN, SUMN to its INP
*   OUTP, OUTN   inout OTA outputs; bottom plates flip onto them in hold
*   VCMI         in    OTA input common mode, 0.42-0.52 V, from mosh_bias
*   PH1, PH1B    in    track phase and its complement: S1 (input), S4 (output short)
*   PH1E         in    early track phase: S3 (top plates to VCMI), falls first (sampling instant)
*   PH2, PH2B    in    hold phase and its complement: S2 (flip)
*   VDD, VSS     supply, bodies of the switches
* No static current. Switch gate loads are budgeted with mosh_clkgen (1.0 uA at 200 kHz).
* S1 from a Ron(v) sweep at ss_cold (lvt devices, DR-6): mean <= 1 kOhm, variation <= 800 Ohm
* over 0.6-1.2 V a side, at every corner (benches/ron.sp).
* Drawn by layout/mosh_sampler.py: the wire loads come from its extraction, not from here.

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

* S1 P: input switch, INP to BPP in track
* W = 10 um: carries the lower half (0.6-0.9 V), where the PMOS fades; no wider, because its
* charge lands on the floating BPP when PH1 falls and pulls SUMP down through Cs
xs1np INP PH1 BPP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W = 30 um: carries the upper half alone at ss_cold; S1 mean 514 Ohm, variation 553 Ohm there
xs1pp INP PH1B BPP VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* S1 N
xs1nn INN PH1 BPN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1pn INN PH1B BPN VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* S2 P: flip, BPP to OUTP in hold
* W = 3 / 6 um: 3.7 kOhm at most over 0.6-1.2 V at ss_cold (budget 10 kOhm)
xs2np BPP PH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pp BPP PH2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* S2 N
xs2nn BPN PH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pn BPN PH2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* S4: output short in track, every hold starts from zero differential
* W = 0.5 / 1 um: 22 kOhm at VCM, ss_cold (budget 100 kOhm); least gate load
xs4n OUTP PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p OUTP PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3: top plates to VCMI in track; opens first, at a fixed voltage
* W = 0.5 um, L = 0.15: 5.2 kOhm at ss_cold (>= 1.1 V gate drive); small charge and leakage on SUMx
xs3p SUMP PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3n SUMN PH1E VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends mosh_sampler
