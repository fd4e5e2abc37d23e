# MOSH track-and-hold datasheet

MOSH is the input track-and-hold of a 10-bit SAR converter in an automotive sensor
interface. It takes a fully differential input of +-0.6 V around 0.9 V, samples it at
200 kS/s and holds it on the SAR's 2 pF capacitor array, from one 1.62-1.98 V supply on
SKY130, at -40 to 125 C, drawing under 25 uA.

It is a flip-around circuit. In track each side's sampling capacitor Cs (3 pF of MIM)
charges to the input through the input switch S1, while S3 holds its top plate at the
OTA's input common mode VCMI and S4 shorts the two outputs together. In hold S2 connects
the bottom plate of each Cs to the OTA's output, so the same capacitor that took the
sample becomes the feedback path. No capacitor ratio sets the gain, which is one less a
small term set by the OTA's DC gain and the capacitance at the summing node.

Sampling is done at the bottom plate. The summing-node switches S3 open first, on an early
phase, while the top plates sit at the fixed VCMI, so the charge they release does not
depend on the signal and is the same on both sides. The input switches S1 open a few
nanoseconds later onto plates that now float, so their channel charge, which does depend on
the signal, has no path onto Cs. The falling edge of the early phase is therefore the
sampling instant. What is left of the input switch is its resistance, which varies with the
input level and delays the tracked signal by a level-dependent time constant.

The circuit has five blocks: the sampling network, a folded-cascode OTA and
switched-capacitor common-mode feedback, these three drawn, a cascode bias generator and a non-overlapping
clock generator that makes the early phase.

## Key parameters

Min and max are over the four corners of the specification (tt at 1.8 V and 27 C; ss at
1.62 V and -40 C; ss at 1.62 V and 125 C; ff at 1.98 V and -40 C), and typ is the value at
tt. Every figure comes from one run, the clean-clone run of `bash .ci/run` on commit a883e80
(2026-12-25, reltol 1e-5, the README's Results), unless its row says otherwise. Transistor
figures simulate the sampling network (bootstrapped switches included), the OTA and the CMFB
from the extractions of their drawn layouts (Magic, capacitance only) and the bias and clock
generators from the schematic with junction areas and estimated wire loads. Model figures come from the error model
(Error and noise model), whose parameters the model bench takes from block simulations at the
same corner.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Held error, \|held - input\| | -0.6, 0 and +0.6 V differential, end of hold; the specification's limit 2.3 mV | 0.1268 | 0.1363 | 0.1501 | mV | transistors, function bench |
| Held error after power-up | +0.6 V, the hold ending 100 us after a 10 us supply ramp | 0.1274 | 0.1364 | 0.1505 | mV | transistors, startup bench |
| Residual after a straight line | 17 DC levels across +-0.6 V differential; the specification's limit 300 uV | 0.20 | 1.03 | 4.41 | uV | transistors, dc bench |
| Gain error before trim | slope of that line less one; the specification's limit 0.2 % | -0.0246 | -0.0222 | -0.0208 | % | transistors, dc bench |
| Input-referred offset, sigma | before trim, 30 fixed-seed mismatch samples at tt; the specification's limit 4 mV | | 1.59 | | mV | transistors, offset bench |
| Settling error | end of a 2.5 us hold after a -0.6 to +0.6 V step; the specification's limit 0.6 mV | 0 | 0 | 0.0001 | mV | transistors, step bench |
| Droop | over a 2.5 us hold at 125 C, +0.6 V held; the specification's stretch limit 0.3 mV | 0 | 0 | 0.025 | uV | transistors, droop bench |
| SNDR | 0.6 V peak differential, 95.117 kHz, 1 kOhm source, 1024 coherent samples, noise included; the specification's limit 60 dB at the worst corner | 71.75 | 72.52 | 74.05 | dB | model, model bench |
| SNDR without noise | the same tone, distortion and settling only | 98.17 | 104.63 | 105.24 | dB | model, model bench |
| SNDR at 0.8 V peak | the range at 1.62 V; noise included / without noise | 74.14 / 91.77 | 74.99 / 99.53 | 76.51 / 101.11 | dB | model, model bench |
| Sampled noise, rms differential, input-referred (estimate from .noise) | kT/C and the OTA's noise in hold; the specification's stretch limit 120 uV | 85.36 | 102.07 | 111.46 | uV | model, model bench |
| Model against transistors | largest \|difference of held error\| over the 17 DC levels, tt; the specification's limit 100 uV | | 5.26 | | uV | model and transistors, agree bench |
| Supply current | whole periods at 200 kS/s, bias current, clock generator and the current from VCM included, tt; the specification's limit 25 uA | | 17.62 | | uA | transistors, supply bench |
| Current drawn from VCM | included in the supply current above | | 0.99 | | uA | transistors, supply bench |
| OTA DC gain | outputs at VCM | 73.17 | 74.06 | 74.56 | dB | loop bench |
| OTA DC gain, +-0.8 V held | the range at 1.62 V | 62.76 | 71.75 | 72.64 | dB | swing bench |
| Feedback factor beta | hold, Cs against everything at the summing node | 0.8864 | 0.8931 | 0.9054 | | loop bench |
| Hold loop crossover | differential, SAR load and CMFB capacitors | 1.99 | 2.49 | 3.20 | MHz | loop bench |
| Hold loop phase margin | as above, S2's main devices closed; the specification's limit 55 deg. While S2's weak device alone joins each bottom plate to its output, the first 62-183 ns of each hold (clock bench), the margin is lower, and on the extracted sampler it was seen to fall below the project's 65 deg target at ss_cold, though not below the specification's 55 deg | 85.64 | 85.97 | 85.97 | deg | loop bench |
| Common-mode loop phase margin | hold / track, each judged | 84.70 | 86.94 / 85.62 | 87.63 | deg | loop bench |
| Output common mode against VCM | track | 1.86 | 5.56 | 7.07 | mV | transistors, function bench |
| Input switch (S1 and Msw) on-resistance, mean | 0.6-1.2 V a side | 46.0 | 71.2 | 118.3 | Ohm | extracted sampler, ron bench |
| Input switch on-resistance, peak to edge | 0.6-1.2 V a side | 1.29 | 2.25 | 11.74 | Ohm | extracted sampler, ron bench |
| S2 on-resistance, highest | 0.6-1.2 V | 838 | 1399 | 3853 | Ohm | extracted sampler, ron bench |
| S4 on-resistance | at VCM | 4.36 | 8.29 | 22.5 | kOhm | extracted sampler, ron bench |
| Cs | one side, with its fringe to the bottom plate | 2.667 | 3.024 | 3.403 | pF | extracted sampler, model bench (ron transient) |
| VCMI, the OTA's input common mode | from VCM by a resistor ratio | 0.5001 | 0.5004 | 0.5012 | V | sum bench |
| Lowest summing-node voltage | +-0.66 V differential, 10 % over full scale | 240 | 264 | 287 | mV | transistors, sum bench |
| Lowest summing-node voltage, range | +-0.88 V differential, 10 % over the range at 1.62 V | 161 | 187 | 211 | mV | transistors, sum bench |

The gain error is negative at every corner (the held output falls short of the input by
1/(A beta)), and the table gives its signed value; the specification's row judges its
magnitude. Over 10 fixed-seed mismatch samples at tt the residual stays below 1.87 uV, the
gain error below 0.0249 % and the output common mode within 8.8 mV of VCM (the same run).

## Signal interface

Pins in the order of the subcircuit mosh_top:

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | one supply, also the switch bodies |
| INP, INN | in | VCM +- 0.3 V a side | differential input, +-0.6 V full scale, driven through 1 kOhm a side |
| OUTP, OUTN | out | VCM +- 0.3 V a side | held output into the SAR array, 2 pF a side; valid while CLK is low |
| CLK | in | CMOS, 200 kHz, 50 % | high is track, the falling edge is the sampling instant |
| IBIAS | in | 1.0 uA | bias current, flowing into the pin from the supply side |
| VCM | in | 0.9 V | common-mode reference of input and output; loaded by the VCMI divider and Cs's switched charge, 0.99 uA at tt (supply bench) |

## Input switch

Each side's input switch is the transmission gate S1 with a bootstrapped NMOS, Msw, beside
it. Msw's gate is lifted in each track by a 400 fF boot capacitor that was charged to VDD in
the hold before, so its drive stays near 0.9 VDD over the whole input range and its
resistance is low and nearly flat. Msw opens at PH1's fall, after PH1E, so the sampling
instant is unchanged. If the clock stops in track, the boosted gate leaks at 125 C and Msw
opens within about a millisecond; S1 carries the input alone then, and the first sample after
a 1 ms stop is good (Restart after a clock stop).

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Msw's lowest VGS in track | -0.66, 0 and +0.66 V differential, last 2 us of track | 0.851 | 0.858 | 0.861 | VDD | extracted sampler, boot bench |
| Largest voltage across a 1.8 V bootstrap device | over whole periods at +-0.66 V, edges included; the project's row asks at most 1 VDD and is not met | 1.0090 | 1.0099 | 1.0118 | VDD | extracted sampler, boot bench |
| The same, 50 ns after each edge on | steady states | 1.000 | 1.000 | 1.000 | VDD | extracted sampler, boot bench |
| Largest voltage across a 5 V bootstrap device | the same periods, against the device's 5.5 V gate rating | 0.433 | 0.449 | 0.459 | rating | extracted sampler, boot bench |
| Msw off before the flip | Msw's gate through its threshold to PH2 10 % rising, at each turn-off | 2.86 | 4.69 | 7.94 | ns | extracted sampler, boot bench |
| Kick into the input at turn-off | peak at INx through the 1 kOhm source, +-0.66 V; the sampler alone on its own clock generator, ideal sources for the OTA outputs, no CMFB on the phase lines. In the whole circuit, where the drawn CMFB loads and couples the phase lines, the kick was seen to be larger | 54.7 | 83.9 | 102.1 | mV | extracted sampler, boot bench |
| Input switch on-resistance, mean | 0.6-1.2 V a side | 46.0 | 71.2 | 118.3 | Ohm | extracted sampler, ron bench |
| The same, peak to edge | 0.6-1.2 V a side | 1.29 | 2.25 | 11.74 | Ohm | extracted sampler, ron bench |
| SNDR without noise | 0.6 V peak, 95.117 kHz | 98.16 | 104.60 | 105.22 | dB | model, model bench |
| Widest input peak at 1.62 V | model SNDR >= 60 dB, summing node >= 150 mV at 10 % over, OTA saturated by >= 50 mV | | 0.81 | | V | ss_cold and ss_hot, `make range` on 16e5f2d (doc/range.md) |

Before the switch the gate alone gave a mean of 568 Ohm and 587 Ohm peak to edge at ss_cold,
and 70.79 dB without noise there (model bench on 9816f1b). Above the widest peak the OTA's
NMOS cascode on the low output leaves saturation first, at ss_hot (47.55 mV of margin at
0.82 V); the summing-node floor binds next at ss_cold, where it falls below 150 mV at 0.85 V. The range was 0.62 V before
the OTA's output stage was reworked and S2 was split into two steps (doc/range.md).

## Block ports

Each block is one subcircuit under cells/, with its ports in the order below. The
levels are those of normal operation.

| Block | Port | Direction | Level and use |
|---|---|---|---|
| mosh_sampler | INP, INN | in | input a side, 0.6-1.2 V, through the 1 kOhm source |
| | SUMP, SUMN | inout | top plates of Cs, at VCMI in track; SUMP to the OTA's INN, SUMN to its INP |
| | OUTP, OUTN | inout | OTA outputs; the bottom plates flip onto them in hold, S4 shorts them in track |
| | VCMI | in | the OTA's input common mode, 0.42-0.52 V, from mosh_bias |
| | PH1, PH1B | in | track phase and its complement: S1, S4, the bootstrap's release |
| | PH1E | in | early track phase: S3, falls first (the sampling instant) |
| | PH2, PH2B | in | hold phase and its complement: S2, the boot capacitor's bottom plate to VSS |
| | VDD, VSS | supply | also the switch bodies; no static current |
| mosh_clkgen | CLK | in | 200 kHz, 50 %, high in track, from a kit inverter in the benches |
| | PH1, PH1B | out | track phase and its inverse, each made from the other's own true phase |
| | PH1E | out | early track phase, tapped ahead of PH1 in the same chain: falls first and rises first |
| | PH2, PH2B | out | hold phase and its inverse |
| | VDD, VSS | supply | static CMOS, no static current |
| mosh_ota | INP, INN, OUTP, OUTN | in, out | folded cascode, V(OUTP) - V(OUTN) = +A (V(INP) - V(INN)) |
| | CMC | in | control gate of the common-mode loop, from mosh_cmfb |
| | VBP, VBPC, VBNC, VBN | in | bias lines from mosh_bias |
| mosh_cmfb | OUTP, OUTN, CMC | in, out | Cc from each output to CMC |
| | VCM, VBCM | in | Cr is recharged between them in hold |
| | PH1, PH1B, PH2, PH2B | in | phases |
| mosh_bias | IBIAS, VCM | in | 1 uA reference; 0.9 V reference |
| | VBP, VBPC, VBNC, VBN, VBCM, VCMI | out | OTA bias lines, the CMC replica and the OTA's input common mode |
| mosh_top | VDD VSS INP INN OUTP OUTN CLK IBIAS VCM | | the five blocks wired (Signal interface above) |

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -40 | 27 | 125 | C | |
| VCM | | 0.9 | | V | the same at every corner |
| IBIAS | | 1.0 | | uA | sunk from VDD into the pin |
| Differential input | -0.6 | | +0.6 | V | full scale; up to +-0.66 V (10 % over) the summing node stays above 150 mV; the rows of the range at 1.62 V hold +-0.8 V at every corner (doc/range.md) |
| Input common mode | | VCM | | V | |
| Source resistance | | 1 | | kOhm | a side |
| Load | | 2 | | pF | a side, the SAR array of 16 MIM units of 125 fF, grouped 8-4-2-1-1 |
| CLK | | 200 | | kHz | 50 % duty cycle; the benches drive it from a kit inverter (sky130_fd_sc_hd__inv_2) fed with 0.5 ns edges |

## Phases and timing

The clock generator turns CLK into five phases. A cross-coupled NOR pair keeps track and
hold from overlapping, and each complement is made from its own true phase, so both halves
of a transmission gate are open before the other phase starts.

| Phase | High during | Drives | Order |
|---|---|---|---|
| PH1E | track | S3, top plates to VCMI | falls first, after CLK falls: the sampling instant |
| PH1, PH1B | track | S1, input to bottom plate; S4, output short; CMFB | fall after PH1E is low |
| PH2, PH2B | hold | S2's weak device, then its main device through the local FLIP and FLIPB (the flip); Cb's bottom plate to VSS; CMFB | fall after CLK rises, before PH1E rises |

Timing at the corners, from the clock bench on the whole circuit in the Results' run
(transistors, schematic clock generator with estimated wire loads, drawn sampler and CMFB as phase loads). S2 closes in two steps: a
weak PMOS on PH2B at the edge, then the main switch on FLIP and FLIPB, a delayed phase made
inside the sampler, which keeps the summing node's dip at the flip small (doc/range.md):

| Interval | Definition | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Early gap t_e | PH1E 10 % falling to the earlier of PH1 90 % falling and PH1B 10 % rising | 2.42 | 3.90 | 6.42 | 1 to 15 | ns |
| Non-overlap t_no | later of PH1 10 % and PH1B 90 % to the first of S2's gates starting to close (PH2B 90 % falling on the weak device, FLIP 10 % rising, FLIPB 90 % falling), and at the other edge from the last of S2's gates open to PH1E | 2.44 | 4.20 | 7.24 | at least 1 | ns |
| Hold window | S2 closed in one hold, from its weak device fully on (PH2B 10 % falling) to the first of its gates starting to open | 2.482 | 2.489 | 2.493 | at least 2.45 | us |
| Main device's delay t_flip | PH2B 10 % falling to FLIPB 10 % falling, the main device of S2 fully on | 62 | 102 | 183 | - | ns |
| Output valid | CLK 50 % rising to S2 starting to open (PH2B 10 % rising, FLIP 90 % falling or FLIPB 10 % rising, whichever is first) | 0.51 | 0.69 | 1.01 | at least 0 | ns |
| Output reset | CLK 50 % rising to S4 starting to short the outputs (PH1 10 % rising or PH1B 90 % falling) | 6.03 | 9.43 | 15.55 | - | ns |

## Interface to the SAR

The SAR array is the load throughout: it follows the output during hold and keeps the
sample when its own sampling switch opens. The held output is valid while CLK is low and
is released within a gate delay of CLK rising, when S2 starts to open; a few nanoseconds
later S4 shorts the outputs for the next track. The SAR's sampling switch must therefore be
open before CLK rises. The settling figure above is taken at the end of the hold, so the
switch should open late in the hold. The output-valid interval, at least 0.51 ns at every
corner, only shows that the output is never released before CLK rises; it leaves no margin
for a switch opened by that same edge.

## Restart after a clock stop

While the clock is stopped, nothing refreshes the charge on the common-mode feedback's
capacitors, and at 125 C it leaks. With CLK held high the common-mode loop keeps CMC where
the OTA needs it, so the output common mode rises instead, by about 37 mV/ms at ss and
52 mV/ms at ff. After a long stop the outputs sit near the upper rail and the first holds
come out clipped, until the switched-capacitor CMFB, which halves the common-mode error every
period, has walked the common mode back. A converter must discard the first samples after a
restart. The table comes from earlier circuits (below); the entries marked failing are those
that the circuit as it is now was seen to miss:

| Stop | ss, 1.62 V, 125 C, CLK high | ss, CLK low | ff, 1.98 V, 125 C, CLK high | ff, CLK low |
|---|---|---|---|---|
| up to 3 ms | 0 | 0 | 0 | 0 |
| 10 ms | 1 | 0 | 1 | 0 |
| 30 ms | 3 | 1 | 2: failing, more samples lost now | 1 |
| 100 ms | 4 | 3 | 3: failing, more samples lost now | 2 |
| 1 s | 4 | not run | 3: failing (see below) | not run |
| 1 ms, with the bootstrapped switch | 0 (first sample 0.004 mV from the steady error) | not run | 0 (first sample 0.026 mV from the steady error) | not run |

A sample counts as valid when its held error lies within half an LSB (0.586 mV) of the
steady held error. The steady error after the restart is the one before the stop to within
0.3 uV. The rows up to 1 s are from the circuit of d1fb911, before the bootstrapped switch
and before the OTA and CMFB were drawn: transistor runs of the whole circuit (sampler
extracted, OTA and CMFB from their schematics) at +0.6 V differential, `make restart` on an
export of commit 670f2b0 (Restart after a clock stop, with the held error of every hold).
The cold and typical corners were not run; leakage there is orders of magnitude lower.

On the circuit as it is now, with the bootstrapped switch and the sampler, OTA and CMFB
from their extractions, the stop was seen to cost more samples than listed at ff, 1.98 V,
125 C with CLK high, after 30 ms and after 100 ms: a converter that discards the listed
count then reads a sample more than half an LSB from the steady error. The 1 s stop was not
run on this circuit; on the circuit of d1fb911 its first holds were those after 100 ms to
within 2 uV, so its entry is marked failing too. At ss, 1.62 V, 125 C with CLK high the
counts after 1 ms and 10 ms were seen to hold on this circuit. The other entries were not
run on it, and no count of discarded samples is given here for stops of 30 ms or more on
the circuit as it is now.

The last row is from circuits with the bootstrapped switch, before the OTA and CMFB were
drawn. With the clock stopped in track, the switch's boosted gate leaks at 125 C: over a
1 ms stop at ff, 1.98 V, Msw's VGS fell from 1.64 to 0.78 V, and the gate S1 kept the input
connected. The first held sample after the restart lay 0.026 mV from the steady error
(-0.168 against -0.194 mV), so no sample is lost (`signoff sim long/long.toml restart
--corner ff_hot --at tstop=1m --at clk_idle_high=1` on commit b86cdca, sampler extracted).
The same stop at ss, 1.62 V, 125 C on commit 6a77108 left the first held sample 0.004 mV
from the steady error (Restart after a clock stop, A stop in track with the bootstrapped
switch).

![held error after a restart](plots/restart.png)

Held error of the first holds after each stop, against the steady error. Transistors, the
circuit of d1fb911 with the sampler from its extraction; generated by long/plots.py from the
`make restart` runs above.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every
noise figure of MOSH is an estimate from .noise and is labelled as one. The estimate adds
two terms in quadrature, each an rms differential voltage referred to the input. The first
is the kT/C noise left on the top plates when S3 opens, which the flip refers to the input
as 2kT/(beta Cs). The second is the noise of the OTA, CMFB and bias at the held output, from
a .noise analysis of the hold configuration integrated from fs/N (200 kS/s over 1024
samples, 195 Hz) to 1 GHz. The flip-around has a gain of one, so that output noise is also
its input-referred value. The model bench prints how much the total moves when the
integral starts a decade lower.

| Noise term (estimate from .noise) | Min | Typ | Max | Unit |
|---|---|---|---|---|
| kT/C, 2kT/(beta Cs) | 45.72 | 55.40 | 60.00 | uV rms |
| OTA, CMFB and bias in hold | 72.09 | 85.72 | 93.94 | uV rms |
| Total, input-referred (estimate from .noise) | 85.36 | 102.07 | 111.46 | uV rms |

## The model against the transistors

The test tone was also run through the whole circuit on transistors, 1024 coherent samples
after 12 warm-up periods, by `make sine` (doc/sine.md). A transient has no device noise, so
its SNDR is set beside the model's SNDR without noise at the same corners. With the
bootstrapped switch the transistors ran at tt and ss_cold only at 0.6 V peak (commit
e23b42c), beside the model bench's figures on the same circuit (clean-clone run of 1774174),
and at ss_cold at 0.8 V peak on 16e5f2d beside the model of that commit's clean-clone run.

| Corner | Transistors, SNDR without noise | HD3 | Model, SNDR without noise | HD3 | Difference |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 103.98 dB | -104.08 dBc | 104.78 dB | -104.79 dBc | 0.80 dB |
| ss_cold (1.62 V, -40 C) | 95.83 dB | -96.04 dBc | 99.23 dB | -99.51 dBc | 3.40 dB |
| ss_cold, 0.8 V peak (16e5f2d) | 92.42 dB | -92.71 dBc | 96.03 dB | -96.47 dBc | 3.61 dB |

At ss_cold the model reads 3.4 dB (0.6 V) and 3.6 dB (0.8 V) better than the transistors,
outside the 2 dB they are held to; the cause was not found and the gap is on the pending list. With the gate alone
(before the switch) the two agreed within 0.5 dB at tt, ss_cold and ss_hot (71.03 dB on
transistors and 70.79 dB from the model at ss_cold).

## Plots

![held error against input](plots/held_error.png)

Held error against input at 17 DC levels, every corner and crossing, with the residual
after the straight line and the mismatch samples at tt. Transistors, sampler from its
extraction. Generated by scripts/held_error.py from the whole run on d1fb911 and from the
crossings run on the same commit (Held error against input), before the bootstrapped switch;
not made again since.

![input switch on-resistance](plots/s1_ron.png)

The input switch's on-resistance (S1 with Msw beside it) against input level a side at every
corner, with the 0.6-1.2 V input range shaded. The sampler is the extraction of its drawn
layout; the sweep is the ron transient that the model bench runs. Generated by
scripts/datasheet_plots.py from the Results' run.

![hold loop gain](plots/hold_loop.png)

Loop gain of the hold configuration at every corner, magnitude and phase, with the
crossover marked and the phase margin in the legend. Extracted sampler, OTA and CMFB, bias
from the schematic with estimated wire loads, SAR load included; the model bench's hold deck.
Generated by scripts/datasheet_plots.py from the Results' run.

![model spectrum](plots/model_spectrum.png)

Spectrum of the model's held record of the test tone at the worst corner, ss_hot, where the
sampled noise is largest: 1024 coherent samples (487 cycles), no window, with the noise as an
estimate from .noise and without it. Model, with parameters from the block simulations at
that corner. Generated by scripts/datasheet_plots.py from the Results' run.

![sampler layout](plots/mosh_sampler_layout.png)

The drawn sampling core, 116.45 x 89.12 um: eight MIM units of Cs in a common-centroid
array inside dummy strips, the two boot capacitors to its right, P-side switches and
bootstrap above and the mirrored N side below, pins on the left edge facing the OTA. Drawn by layout/plot_layout.py
from the core's GDS (The drawn blocks).

![OTA layout](plots/mosh_ota_layout.png)

The drawn OTA, 83.35 x 82.20 um: bias and supply lines and the two 1 pF loads on the left,
the input pair at the mirror axis in a common-centroid pattern, then the tail, the folding
sinks and the branch sources outward, each group interleaved between the two sides, with
the cascodes beside their rows; inputs and outputs on the right edge, level with the core's
SUMx and OUTx pins. Drawn by layout/plot_layout.py from the OTA's GDS (The drawn blocks).

![CMFB layout](plots/mosh_cmfb_layout.png)

The drawn CMFB, 49.06 x 50.84 um: Cc and Cr as eight MIM units in one common-centroid array
about the mirror axis, CMC along the axis, each side's switches and rails mirrored above and
below. Drawn by layout/plot_layout.py from the CMFB's GDS (The drawn blocks).
