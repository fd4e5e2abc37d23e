* mosh_clkgen: non-overlapping track and hold phases, with the early phase for S3

.subckt mosh_clkgen CLK PH1 PH1B PH1E PH2 PH2B VDD VSS

* clock inverted
xclkbn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkbp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track NOR: TRK = NOR(CLKB, PH2, FB2)
* The track NOR waits for PH2 low and PH2B high (through FB2), and the hold NOR for PH1 low
* and PH1B high (through FB1), so both halves of each gate are open before the other phase
* starts (DR-4).
* PMOS W = 1.26 um: three in series, edges like the 0.84 um inverters
xtrkna TRK FB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrknb TRK PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrknc TRK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkpa TRKS1 FB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtrkpb TRKS2 PH2 TRKS1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtrkpc TRK CLKB TRKS2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* hold NOR: HLD = NOR(CLK, PH1, FB1)
xhldna HLD FB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhldnb HLD PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhldnc HLD CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhldpa HLDS1 FB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xhldpb HLDS2 PH1 HLDS1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xhldpc HLD CLK HLDS2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* PH1E: two inverters from TRK
xtrkbn TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrkbp TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W = 0.84 / 1.68 um: S3 gates, 5 fF wire and the first delay gate; fast fall at the sample
xph1en PH1E TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph1ep PH1E TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* early gap: PH1E to PH1 through two L = 2 um inverters
* L = 2 um: t_e 2.5 ns at ff_cold, 6.0 ns at ss_cold (limits 1 and 15 ns)
xdly1n DLY1 PH1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly1p DLY1 PH1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2n DLY2 DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2p DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restores the edge ahead of the PH1 driver
xph1nn PH1N DLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph1np PH1N DLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PH1 driver
* W = 2 / 4 um: S1 NMOS gates (2 x 5 um2), S4, CMFB, the PH1B driver; sub-ns edges at ss_cold
xph1n PH1 PH1N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1p PH1 PH1N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PH1B driver, from PH1
* W = 2.5 / 5 um: S1 PMOS gates (2 x 10.5 um2), S4, CMFB; about 1 ns edges at ss_cold
xph1bn PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xph1bp PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FB1: PH1B inverted through three L = 2 um inverters (non-overlap at the falling CLK edge)
* L = 2 um: t_no 3.0 ns at ff_cold (limit 1 ns); hold window 2.484 us at ss_hot
xfb1an FB1A PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1ap FB1A PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1bn FB1B FB1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1bp FB1B FB1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1n FB1 FB1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb1p FB1 FB1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PH2: two inverters from HLD
xhldbn HLDB HLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhldbp HLDB HLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W = 1 / 2 um: S2 NMOS gates (2 x 1.5 um2), CMFB, the PH2B driver
xph2n PH2 HLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2p PH2 HLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PH2B driver, from PH2
* W = 1 / 2 um: S2 PMOS gates (2 x 2.1 um2), CMFB
xph2bn PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2bp PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FB2: PH2B inverted through three L = 2 um inverters (non-overlap at the rising CLK edge)
xfb2an FB2A PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2ap FB2A PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2bn FB2B FB2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2bp FB2B FB2A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2n FB2 FB2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb2p FB2 FB2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads: 5 fF a phase output, 2 fF an internal net
Cw_PH1 PH1 VSS 5f
Cw_PH1B PH1B VSS 5f
Cw_PH1E PH1E VSS 5f
Cw_PH2 PH2 VSS 5f
Cw_PH2B PH2B VSS 5f
Cw_CLKB CLKB VSS 2f
Cw_TRK TRK VSS 2f
Cw_TRKS1 TRKS1 VSS 2f
Cw_TRKS2 TRKS2 VSS 2f
Cw_HLD HLD VSS 2f
Cw_HLDS1 HLDS1 VSS 2f
Cw_HLDS2 HLDS2 VSS 2f
Cw_TRKB TRKB VSS 2f
Cw_DLY1 DLY1 VSS 2f
Cw_DLY2 DLY2 VSS 2f
Cw_PH1N PH1N VSS 2f
Cw_FB1A FB1A VSS 2f
Cw_FB1B FB1B VSS 2f
Cw_FB1 FB1 VSS 2f
Cw_HLDB HLDB VSS 2f
Cw_FB2A FB2A VSS 2f
Cw_FB2B FB2B VSS 2f
Cw_FB2 FB2 VSS 2f

.ends mosh_clkgen
