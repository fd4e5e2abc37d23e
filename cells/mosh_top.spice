* mosh_top: MOSH track-and-hold, the five blocks wired
*
* Ports (in order):
*   VDD, VSS     supply, 1.62-1.98 V
*   INP, INN     in   differential input around VCM, +-0.6 V full scale, from a 1 kOhm source a side
*   OUTP, OUTN   out  held output into the SAR array (2 pF a side); valid while CLK is low, and
*                     released within a gate delay of CLK rising: the SAR's sampling switch must
*                     be open before CLK rises (benches/clock.sp prints t_out_valid_ns, t_reset_ns)
*   CLK          in   200 kHz, 50 %: high = track, falling edge = sampling instant
*   IBIAS        in   1.0 uA bias current, flowing in from the supply side
*   VCM          in   0.9 V common-mode reference, input and output

.subckt mosh_top VDD VSS INP INN OUTP OUTN CLK IBIAS VCM

* bias and common-mode references
xbias IBIAS VCM VBP VBPC VBNC VBN VBCM VCMI VDD VSS mosh_bias

* phases
xclk CLK PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_clkgen

* sampling network
xsamp INP INN SUMP SUMN OUTP OUTN VCMI PH1 PH1B PH1E PH2 PH2B VDD VSS mosh_sampler

* amplifier: SUMP drives the inverting input, so the flip closes a negative loop
xota SUMN SUMP OUTP OUTN CMC VBP VBPC VBNC VBN VDD VSS mosh_ota

* output common mode
xcmfb OUTP OUTN CMC VCM VBCM PH1 PH1B PH2 PH2B VDD VSS mosh_cmfb

.ends mosh_top
