# Input range at 1.62 V

The specification's full scale is +-0.6 V differential. At the low supply we want to know how
far past it the circuit still works, and which part stops it first. We call range_v the widest
differential peak that meets three conditions at both ss_cold and ss_hot (1.62 V, -40 C and
125 C).

| condition | bench | figure | limit |
|---|---|---|---|
| (a) tracking and noise | model, with `--at amplitude=P` | sndr_db of the 95 kHz tone at peak P | at least 60 dB |
| (b) summing-node floor | sum, with `--at vpk=1.1P` | sum_min_mv, the lowest SUMx over the hold, S1's release and the flip, at 10 % over P | at least 150 mV |
| (c) OTA swing | swing, with `--at vpk=P` | sat_min_mv, the smallest Vds - Vdsat of the OTA with +P and -P held at the output | at least 50 mV |

The floor is the one that bounds the range whatever the input switch. At the flip the outputs
start from the short at VCM, so each bottom plate jumps from its sample back towards VCM, and the
summing node follows it through Cs. That lowers SUMx by about 0.48 V for each volt of
differential peak (0.44 V per volt of the over-range input the bench applies), starting from
VCMI (0.477 V). The OTA's swing bounds the range at the hot corner, where the PMOS cascodes'
Vdsat grows and the output's top side comes close to the branch sources.

## Running it

`make range` runs scripts/range.py. It writes its own configuration into build/range/, with the
two corners, the benches sum, swing and model, and no rows, then runs each bench through
`signoff sim` with the peak as a parameter. The peak goes from 0.60 to 0.90 V in 0.05 V steps,
below 0.60 V as well if that fails, and then in 0.01 V steps across the edge. It prints a table
of every peak with each figure and its verdict, the widest peak at each corner and the
condition that fails just above it. `make range RANGE_FLAGS=--schematic` simulates the
sampler's schematic instead of its extraction.

The model must take the tone's peak from SIGNOFF_AMPLITUDE and print it back as amplitude_v,
or the script stops. `--without-model` measures (b) and (c) alone, says so, and exits 1.

benches/swing.sp holds the circuit in the hold configuration of the hold-loop deck (S2 closed,
S1, S3 and S4 open) at its operating point. The summing nodes sit at VCMI and the output common
mode at VCM, as a settled hold leaves them, and the held differential is put across the DC
fixtures of the CMFB capacitors. The OTA's input then differs from a real hold by P/A0 (about
0.2 mV), which we leave out. One unit stands for each group of repeated units, as in the loop
bench.

## Results

Schematic of every block (`--without-model --schematic`), ngspice through `signoff sim`, reltol
1e-5, nominal devices. The gate alone is the circuit of commit b3f895c, run in an export of it
(`git archive`) with benches/sum.sp, benches/swing.sp and scripts/range.py copied in. Condition
(a) is not in these runs. At the time, the model bench did not take the amplitude yet, and on
the circuit with Msw it stopped in its track sweep.

| circuit | ss_cold | ss_hot | range_v | bound by |
|---|---|---|---|---|
| gate S1 alone | 0.63 V (floor fails at 0.64 V, 148.3 mV) | 0.58 V (swing fails at 0.59 V, 45.8 mV) | 0.58 V | OTA swing at ss_hot |
| gate S1 with Msw | 0.65 V (floor fails at 0.66 V, 148.5 mV) | 0.58 V (swing fails at 0.59 V, 45.8 mV) | 0.58 V | OTA swing at ss_hot |

The figures at each swept peak:

| peak | gate alone, floor ss_cold | gate alone, floor ss_hot | pair, floor ss_cold | pair, floor ss_hot | OTA margin ss_cold | OTA margin ss_hot |
|---|---|---|---|---|---|---|
| 0.50 V | 214.9 mV | 228.0 mV | 224.6 mV | 227.1 mV | 74.6 mV | 90.4 mV |
| 0.55 V | 192.5 mV | 205.0 mV | 201.2 mV | 202.9 mV | 74.5 mV | 65.6 mV |
| 0.58 V | 177.8 mV | 190.3 mV | 186.8 mV | 188.4 mV | 74.4 mV | 50.7 mV |
| 0.59 V | 172.9 mV | 185.4 mV | 181.9 mV | 183.6 mV | 74.4 mV | 45.8 mV |
| 0.60 V | 167.9 mV | 180.5 mV | 177.2 mV | 178.8 mV | 74.4 mV | 40.9 mV |
| 0.63 V | 153.2 mV | 166.0 mV | | | 74.3 mV | 26.2 mV |
| 0.64 V | 148.3 mV | 161.2 mV | | | 74.2 mV | 21.3 mV |
| 0.65 V | 143.4 mV | 156.4 mV | 153.2 mV | 154.8 mV | 74.2 mV | 16.4 mV |
| 0.66 V | | | 148.5 mV | 150.0 mV | 74.2 mV | 11.6 mV |
| 0.70 V | 119.1 mV | 132.5 mV | 129.4 mV | 130.8 mV | 74.0 mV | -7.6 mV |
| 0.80 V | 71.5 mV | 85.1 mV | 81.9 mV | 83.1 mV | 61.6 mV | -53.0 mV |
| 0.90 V | 24.5 mV | 37.7 mV | 34.7 mV | 35.8 mV | 12.3 mV | -95.9 mV |

The OTA margins are the same for both circuits to within 0.01 mV. At ss_cold the smallest margin
is the branch sources' (xsrcp1, xsrcn1), which the output does not move, until the PMOS cascode
takes over above 0.75 V. At ss_hot it is the PMOS cascode on the high output at every peak. Note
that the OTA at ss_hot already misses 50 mV at the specification's own 0.6 V, with 40.9 mV. The
bootstrapped switch raises the floor at ss_cold by about 9 mV, which moves (b) there from 0.63
to 0.65 V, but it cannot move the range, since ss_hot binds first in both circuits.

## What would move it

The floor moves one for one with VCMI. VCMI comes from VCM through the bias block's resistor
ratio, 9 of 17 units (0.477 V). With one more unit at the bottom (10 of 18, 0.501 V) a scratch
copy gave 153.0 mV at ss_cold and 154.1 mV at ss_hot at a peak of 0.70 V (vpk 0.77 V), so (b)
would allow 0.70 V, and the OTA margins did not change (74.0 mV at ss_cold and -7.5 mV at ss_hot
at 0.70 V). At the top of VCMI's window (0.52 V) the floor would allow about 0.74 V. A full
scale of +-0.8 V would need VCMI near 0.55 V, outside that window, or a smaller kick at the
flip.

The OTA's high side moves with the PMOS cascode bias. The triode device under the VBPC diode
(xpbpt, L = 8 um) sets how much of the supply the branch sources take. In scratch copies of the
bias block, L = 7 um gave 54.1 mV at 0.62 V and 49.2 mV at 0.63 V at ss_hot, so (c) would allow
0.62 V there, while the sources' margin at ss_cold fell from 74.3 to 56.4 mV. L = 6 um took the
sources to 36.7 mV at ss_cold, past the limit. The bias alone therefore buys about 0.04 V.
Going further needs both PMOS devices of the branch at lower Vdsat (wider, deeper in weak
inversion) or a lower output common mode, each of which touches the OTA's offset, noise and
phase-margin budgets.

Even with both moves, the range at 1.62 V stays near 0.62 to 0.70 V, short of +-0.8 V. The
OTA's swing at ss_hot binds first, and the summing-node floor at ss_cold comes next.
