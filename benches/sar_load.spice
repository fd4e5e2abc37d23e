* sar_load: one side of the 10-bit SAR array seen by MOSH, 2 pF as 16 units of 125 fF
* Top plates on the output, bottom plates on VSS; groups 8-4-2-1-1 as the array wires them.

.subckt sar_load OUT VSS
* 125 fF unit: 2 fF/um2 over (7.75 + 0.15 um)^2
xmsb1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xmsb8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb2a OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb2b OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb2c OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb2d OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb3a OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb3b OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xb4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xdummy OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ends sar_load
