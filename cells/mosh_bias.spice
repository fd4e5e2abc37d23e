* mosh_bias: cascode bias from the 1 uA reference, CMC replica and VCMI

.subckt mosh_bias IBIAS VCM VBP VBPC VBNC VBN VBCM VCMI VDD VSS

* reference diode: one NMOS unit (W/L = 1/5, 1 uA), the sinks' unit
xnref IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate line; carries no DC current
xnline IBIAS VDD VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail bias, 1 uA: three PMOS units (W/L = 1/3, 1/3 uA), the tail's unit
xnbp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, 2/3 uA from two tail units
* The sinks get xnrep's Vds plus what the dense diode's Vgs exceeds the cascodes'. That leaves
* them 54-101 mV over Vdsat at VCM over the corners at 1 and 0.25 uA, and the NMOS cascodes the
* rest of the 0.50 V under a low output.
xpbnc1 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbnc2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L = 0.5/5.5, some 15 times the cascodes' density
xnbnc VBNC VBNC NRX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a sink unit at 2/3 of its current, in triode: its Vds follows the sinks' Vdsat
xnrep NRX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias, 1/2 uA from two sink units in series
* two branch-source units on VBCM, the branches' own gate voltage, at 3/4 of their current:
* their Vsd follows the sources' Vdsat
xprep1 PRX VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xprep2 PRX VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* High-Vt diode, W/L = 6/1 at about 4 times the cascodes' density. Its threshold over theirs is
* what gives the branch sources 53-101 mV over Vdsat at VCM over the corners at 1 and 0.25 uA.
* We use a threshold step, not a density ratio, because a ratio scales with kT/q and would starve
* the sources when cold.
xpbpc VBPC VBPC PRX VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbpc1 VBPC VBN NPX VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpc2 NPX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMC replica at 1/6 of a branch: sink unit less two tail units, through source unit and cascode
* VBCM settles where the branch source carries its share, so the CMFB rests with the outputs at VCM
* (within 6.4 mV at the four corners). Its two devices are the branch's own units, at a unit's
* current, so the replica keeps the branch's Vdsat as the units change.
xprsrc RSRC VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xprcas VBCM VBPC RSRC VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprtail1 VBCM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprtail2 VBCM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrsink VBCM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMI from VCM by a resistor ratio, 10/18 of VCM (0.5 V) at every corner, the top of the
* window less the spread, so the summing node's floor allows the widest input
* A diode ratio only holds in weak inversion, and the lvt threshold spans 0.13-0.66 V over
* the corners. 18 equal high-po units of about 53 kOhm, 0.94 uA from VCM, 236 kOhm at VCMI.
* Their poly-to-substrate capacitance stands in for the chain's inner wire loads.
xrcmtop1 VCM RCT1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop2 RCT1 RCT2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop3 RCT2 RCT3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop4 RCT3 RCT4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop5 RCT4 RCT5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop6 RCT5 RCT6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop7 RCT6 RCT7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmtop8 RCT7 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot1 VCMI RCB1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot2 RCB1 RCB2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot3 RCB2 RCB3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot4 RCB3 RCB4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot5 RCB4 RCB5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot6 RCB5 RCB6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot7 RCB6 RCB7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot8 RCB7 RCB8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot9 RCB8 RCB9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcmbot10 RCB9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
* 1 pF decoupling against the summing-node switches' charge
xcdec VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
Cw_VBN VBN VSS 2f
Cw_VBP VBP VSS 2f
Cw_VBPC VBPC VSS 2f
Cw_VBNC VBNC VSS 2f
Cw_VBCM VBCM VSS 2f
Cw_VCMI VCMI VSS 2f
Cw_RSRC RSRC VSS 2f
Cw_IBIAS IBIAS VSS 2f
Cw_NRX NRX VSS 2f
Cw_PRX PRX VSS 2f
Cw_NPX NPX VSS 2f

.ends mosh_bias
