* typed by hand for tests/test_model.py: SUMx-to-OUTx capacitors of a sampler netlist
* same side: SUMP-OUTP 40f + 0.04p = 80 fF, SUMN-OUTN 39.9 fF + 40 fF (a continuation line)
* cross: SUMP-OUTN 10 fF, SUMN-OUTP 30 fF; the rest must not count
.subckt mosh_ota INP INN OUTP OUTN
C9 SUMP OUTP 1p
.ends
.subckt mosh_sampler INP INN SUMP SUMN OUTP OUTN VCMI PH1 PH1B PH1E PH2 PH2B VDD VSS
X0 INP PH1B bpp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=3.1 as=0.75 ps=3.1 w=2.5 l=0.35
X1 SUMP bpp sky130_fd_pr__cap_mim_m3_1 l=19.22 w=19.22
Cw1 SUMP OUTP 40f
Cw2 OUTP SUMP 0.04p
Cw3 SUMN OUTN 3.99e-14
Cw4 OUTN SUMN
+ 40fF
Cw5 SUMP OUTN 10f
Cw6 OUTP SUMN 0.03p
Cw7 SUMP VSS 1p
Cw8 SUMP OUTPX 1p
.ends
C1 SUMP OUTP 1p
