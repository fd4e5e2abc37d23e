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

* NMOS cascode bias, 1/3 uA from one tail unit
* diode at the cascodes' density on a triode device, whose Vds becomes the sinks' Vds
* (0.24-0.40 V over the corners, rising with their Vdsat when hot)
xpbnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbnc VBNC VBNC NCX VSS sky130_fd_pr__nfet_01v8 w=1.33 l=2 ad=0.39 as=0.39 pd=3.24 ps=3.24
xnbnt1 NCX VBNC NCY VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnbnt2 NCY VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58

* PMOS cascode bias, 1/3 uA from three NMOS units in series
* diode at the PMOS cascodes' density on a triode device: Vsd 0.17-0.26 V for the branch sources
* L = 7 um, not 8: the high output at ss_hot keeps 50 mV on the PMOS cascode out to a 0.62 V peak
xnbpc1 VBPC VBN NPX VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpc2 NPX VBN NPY VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbpc3 NPY VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbpc VBPC VBPC PCX VDD sky130_fd_pr__pfet_01v8 w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24
xpbpt PCX VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=7 ad=0.15 as=0.15 pd=1.58 ps=1.58

* CMC replica at 1/6 of a branch: sink unit less two tail units, through source unit and cascode
* VBCM settles where the branch source carries its share, so the CMFB rests with the outputs at VCM
xprsrc RSRC VBCM VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprcas VBCM VBPC RSRC VDD sky130_fd_pr__pfet_01v8 w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24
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
Cw_NCX NCX VSS 2f
Cw_PCX PCX VSS 2f
Cw_NCY NCY VSS 2f
Cw_NPX NPX VSS 2f
Cw_NPY NPY VSS 2f

.ends mosh_bias
