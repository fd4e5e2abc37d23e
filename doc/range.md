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

range_v is 0.62 V with the bootstrapped switch, bound by the OTA's PMOS cascode on the high
output at ss_hot. At ss_cold the summing-node floor allows 0.73 V. Before the switch and the
two bias changes below, range_v was 0.58 V, bound by the same cascode (the first bias, below).
The target of +-0.8 V is not reached and stays on the pending list.

| circuit | ss_cold | ss_hot | range_v | binds |
|---|---|---|---|---|
| gate S1 alone, first bias (commit b3f895c, schematic, (b) and (c)) | 0.63 V, floor | 0.58 V, OTA swing | 0.58 V | OTA swing at ss_hot |
| gate S1 with Msw, first bias (schematic, (b) and (c)) | 0.65 V, floor | 0.58 V, OTA swing | 0.58 V | OTA swing at ss_hot |
| gate S1 with Msw, VCMI at 10/18 of VCM, xpbpt L = 7 um (extracted core, all three) | 0.73 V, floor | 0.62 V, OTA swing | 0.62 V | OTA swing at ss_hot |

The last row is `make range` (scripts/range.py -j 6) on commit e23b42c, 2026-12-24, with the
sampler from its extraction and every other block schematic, reltol 1e-5:

| peak | model SNDR ss_cold | model SNDR ss_hot | floor ss_cold | floor ss_hot | OTA margin ss_cold | OTA margin ss_hot |
|---|---|---|---|---|---|---|
| 0.60 V | 74.04 dB | 71.69 dB | 210.42 mV | 213.31 mV | 56.32 mV | 64.05 mV |
| 0.61 V | 74.18 dB | 71.83 dB | 205.82 mV | 208.71 mV | 56.30 mV | 59.10 mV |
| 0.62 V | 74.32 dB | 71.97 dB | 201.22 mV | 204.13 mV | 56.27 mV | 54.15 mV |
| 0.63 V | 74.46 dB | 72.11 dB | 196.62 mV | 199.54 mV | 56.25 mV | 49.21 mV (fails) |
| 0.64 V | 74.59 dB | 72.24 dB | 192.04 mV | 194.93 mV | 56.22 mV | 44.28 mV (fails) |
| 0.65 V | 74.72 dB | 72.37 dB | 187.45 mV | 190.32 mV | 56.20 mV | 39.35 mV (fails) |
| 0.70 V | 75.36 dB | 72.97 dB | 164.53 mV | 167.43 mV | 56.05 mV | 14.91 mV (fails) |
| 0.71 V | 75.48 dB | 73.08 dB | 159.95 mV | 162.83 mV | 56.02 mV | 10.07 mV (fails) |
| 0.72 V | no figure | no figure | 155.38 mV | 158.27 mV | 55.99 mV | 5.25 mV (fails) |
| 0.73 V | no figure | no figure | 150.81 mV | 153.70 mV | 55.95 mV | 0.47 mV (fails) |
| 0.74 V | no figure | no figure | 146.24 mV (fails) | 149.14 mV (fails) | 55.91 mV | -4.29 mV (fails) |
| 0.75 V | no figure | no figure | 141.67 mV (fails) | 144.56 mV (fails) | 55.87 mV | -9.02 mV (fails) |
| 0.80 V | no figure | no figure | 118.86 mV (fails) | 121.76 mV (fails) | 55.61 mV | -32.12 mV (fails) |
| 0.85 V | no figure | no figure | 96.10 mV (fails) | 99.04 mV (fails) | 54.89 mV | -54.32 mV (fails) |
| 0.90 V | no figure | no figure | 73.38 mV (fails) | 76.41 mV (fails) | 30.14 mV (fails) | -75.86 mV (fails) |

The model's SNDR never binds. Above 0.71 V the model printed no figure in that run, because its
OTA transfer (model/decks/ota_dc.sp) was swept only to +-0.72 V. The sweep now reaches +-0.95 V
(commit b86cdca). The model bench on that commit gave, at 0.6 and 0.8 V peak, 74.04 and
76.50 dB at ss_cold and 71.69 and 73.55 dB at ss_hot (`signoff sim signoff/mosh.toml model
--corner ss_cold,ss_hot --at amplitude=0.6,0.8`, extracted core); the figures at 0.6 V are those
of the narrower sweep.

The rows range_sndr, range_sum_floor and range_ota_swing of signoff/mosh.toml hold the three
conditions at 0.62 V (the floor at 0.682 V) at every corner, so a later change cannot narrow
the range without failing CI.

## Before: the first bias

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

## Three attempts at the range

1. VCMI from 9/17 to 10/18 of VCM (0.477 to 0.5 V, one more resistor unit at the bottom of the
   divider). The floor moves one for one with VCMI: at ss_cold its edge went from 0.65 to
   0.73 V. VCMI stays inside its 0.42-0.52 V window at every corner (rows vcmi and
   vcmi_hot_low_supply), and S3 keeps 1.12 V of gate drive at 1.62 V.
2. The triode device under the PMOS cascode bias's diode (xpbpt in mosh_bias) from L = 8 to
   7 um. The high output at ss_hot then keeps 50 mV on the PMOS cascode out to 0.62 V (54.15 mV
   there) instead of 0.58 V, while the branch sources' margin at ss_cold falls from 74.3 to
   56.3 mV.
3. L = 6 um (a scratch copy of the bias block, schematic): the branch sources at ss_cold fell
   to 36.7 mV, past the 50 mV limit, so it was not kept.

Both kept changes together give 0.62 V. Going further needs the OTA's branch PMOS devices at
lower Vdsat (wider, deeper in weak inversion) or a lower output common mode, and each touches
the OTA's offset, noise and phase-margin budgets; and past about 0.74 V a smaller kick at the
flip, since a VCMI near 0.55 V would leave its window.

