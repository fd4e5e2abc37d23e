# MOSH

MOSH is a micropower, fully differential, flip-around track-and-hold for the input of a
10-bit SAR converter in an automotive sensor interface: 200 kS/s on SKY130, 1.62-1.98 V,
-40 to 125 C, under 25 uA. It samples at the bottom plate: the summing-node switches open
first, on an early phase, at a fixed common-mode voltage, and the input switches then open
onto a floating plate, so their signal-dependent charge never reaches the held sample.

## Block diagram

```
                 +-------------+   VBP VBPC VBNC VBN    +-----------+
  IBIAS (1 uA) ->|  mosh_bias  |----------------------->|           |
  VCM (0.9 V) -->|             |--- VCMI (VCM ratio) -+  | mosh_ota  |
                 +-------------+--- VBCM ----+        |  | folded    |
                                             |        |  | cascode   |
        1 kOhm    +--------------------------|--------|--+           |
  VINP --/\/\-- INP -S1- BPP =Cs 3 pF= SUMP -|-S3-----+  | INN  OUTP |--+--> OUTP --||-- 2 pF SAR
                  |        \_______S2________|___________|___________|__/        (16 x 125 fF)
  VINN --/\/\-- INN -S1- BPN =Cs 3 pF= SUMN -|-S3-----+  | INP  OUTN |--+--> OUTN --||-- 2 pF SAR
                  | mosh_sampler   S4 shorts OUTP-OUTN |  | CMC       |
                  +--------------------------|--------+  +-----+-----+
                                             |                 |
                                       +-----+------+          |
                                       | mosh_cmfb  |----------+ CMC
                                       | Cc, Cr     |<--- OUTP, OUTN
                                       +------------+
  CLK --> mosh_clkgen --> PH1E (S3), PH1/PH1B (S1, S4, Cr across Cc), PH2/PH2B (S2, Cr refresh)
```

| phase | high during | drives | falls |
|---|---|---|---|
| PH1E | track | S3: SUMP, SUMN to VCMI | first, at CLK falling: the sampling instant |
| PH1, PH1B | track | S1: INx to BPx; S4: OUTP to OUTN | after PH1E is low (t_e) |
| PH2, PH2B | hold | S2: BPx onto OUTx (the flip) | at CLK rising, before PH1E rises (t_no) |

## Interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | one supply |
| INP, INN | in | VCM +- 0.3 V a side | differential input, +-0.6 V full scale, from a 1 kOhm source a side |
| OUTP, OUTN | out | VCM +- 0.3 V a side | held output into the SAR array (2 pF a side); valid while CLK is low |
| CLK | in | CMOS, 200 kHz, 50 % | high = track; falling edge = sampling instant |
| IBIAS | in | 1.0 uA | bias current, flowing in from the supply side |
| VCM | in | 0.9 V | common-mode reference of input and output |

The held output is released within a gate delay of CLK rising (S2 starts to open 0.13 ns
after CLK at ff_cold, and S4 starts to short the outputs 5 ns after it), so the SAR's
sampling switch must be open before CLK rises. The clock bench prints both times
(`t_out_valid_ns`, `t_reset_ns`).

## Results

The table below is signoff's `spec/table.md` from the whole run named above it, on the
schematic with junction areas and estimated wire loads, at every corner. It is copied in by
`make results RUN="..."` (scripts/readme_results.py) after `make test`.

<!-- results: begin -->
<!-- results: end -->

Rows that are not met, and parts of the specification not built yet, are in
`signoff/pending`, which `make test` prints after the verdict.

## Using it

```
make sim      # the whole circuit at typical (function bench); BENCH=dc CORNER=ss_cold for another
make test     # signoff run signoff/mosh.toml, whole, then signoff/pending; fails on FAIL or ERROR
```

Both need the sign-off command `signoff`, ngspice and the SKY130 kit (sky130A) under
$PDK_ROOT. signoff's last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. `.ci/run` runs `make test`.

## Block budgets

Budgets are from the architecture; measured values are on the schematic at tt, each from
the run named, `signoff sim signoff/mosh.toml BENCH --corner tt` of 2026-12-24.

| quantity | budget | measured | run |
|---|---|---|---|
| supply current, whole circuit | 17.2 uA (limit 25) | 15.50 uA | supply |
| OTA current | 12.0 uA | 11.74 uA | loop (op) |
| bias current, IBIAS excluded | 3.0 uA | 2.63 uA | loop (op) |
| CMFB current | 0.2 uA | 0.00 uA | loop (op) |
| clock generator, switch gates included | 1.0 uA | 0.13 uA | clock (replica) |
| OTA DC gain at VCM | >= 72 dB | 75.8 dB | loop |
| loop unity-gain frequency, hold | >= 3 MHz GBW | 3.93 MHz | loop |
| phase margin, differential, hold | >= 65 deg target | 85.5 deg | loop |
| phase margin, common mode, hold / track | >= 65 deg target | 88.8 / 88.0 deg | loop |
| smallest saturation margin in the OTA | >= 50 mV | 91 mV | loop (op) |
| early gap t_e | 1-15 ns | 3.99 ns | clock |
| non-overlap t_no | >= 1 ns | 4.97 ns | clock |
| hold window | >= 2.45 us | 2.49 us | clock |
| S1 on-resistance, mean / peak to edge | <= 1000 / 800 Ohm | 286 / 71 Ohm | ron |
| S2 / S4 on-resistance | <= 10 / 100 kOhm | 1.35 / 8.29 kOhm | ron |
| VCMI | 0.42-0.52 V | 0.486 V | sum |
| lowest SUMx at +-0.66 V | >= 150 mV | 191 mV | sum |
| output common mode against VCM | <= 30 mV | 4.6 mV | function |

## The technique, measured

The early phase is what keeps the input switches' charge off the sample. The function bench
at tt (schematic, 2026-12-24) reads the largest held error over -0.6, 0 and +0.6 V as:

| S3 driven by | order at the sampling edge | held error |
|---|---|---|
| PH1E (the design) | S3, then S1's NMOS, then S1's PMOS | 0.146 mV |
| PH1 (planted fault `summing_switch_late`) | S3 with S1's NMOS, then S1's PMOS | 0.187 mV |
| PH2B (planted fault `summing_switch_last`) | both halves of S1, then S3: top-plate sampling | 14.18 mV |

With S3 on PH1 the bottom plate is still released last, by S1's PMOS half, so the error
barely moves and that fault is not caught; it stays on the pending list as a miss. With S3
on PH2B the signal-dependent charge of S1 lands on the sample, and function_tt fails by a
factor of six.

## Repository

| folder | content |
|---|---|
| cells/ | one block a file: mosh_top, mosh_sampler, mosh_ota, mosh_cmfb, mosh_bias, mosh_clkgen; the OTA's unit generator |
| benches/ | ngspice decks, one per figure family, and the SAR array (sar_load.spice) |
| signoff/ | the locked limits, the configuration, the pending list |
| tests/faults/ | planted-bug patches |
| docs/ | the review table, design failures |
| scripts/ | copies signoff's table of results into this README |
| doc/ | the design review of the plan |

The repeated unit devices of mosh_ota (tail, folding sinks, branch sources) are typed out by
`cells/mosh_ota_units.py`, and the input staircase of `benches/dc.sp` by
`benches/dc_staircase.py`; the rest of the netlists and decks are hand-written.
