# Restart after a clock stop

Design-review finding DR-13: while the clock is stopped, nothing refreshes the charge on the
common-mode feedback's capacitors, and at 125 C it leaks away, so the first samples after
the clock starts again are wrong. This note records the transistor runs that measure how
many holds a converter must discard after a stop, and what the stop does to the circuit.

## How the runs were made

`make restart` runs the bench `restart` of long/long.toml (a configuration outside signoff/,
not in CI) in two commands:

```
signoff sim long/long.toml restart --corner ss_hot,ff_hot --at tstop=1m,3m,10m,30m,100m \
    --at clk_idle_high=1,0 -j 2 --out build/signoff/long-restart
signoff sim long/long.toml restart --corner ss_hot,ff_hot --at tstop=1 --at clk_idle_high=1 \
    -j 2 --out build/signoff/long-restart-1s
```

Run on 2026-12-24, the first command from 08:53 to 09:15 UTC and the second from 09:15 to
09:25 UTC, in an export of commit 670f2b0 (`git archive`; the circuit of d1fb911,
with the OTA's 1 pF output load a side) with the files not yet committed copied in:
long/long.toml, long/restart.sp, long/restart_post.py and the Makefile's targets; the run
folders are build/signoff/long-restart and long-restart-1s of that export. The circuit and
benches are unchanged from 670f2b0 to 9816f1b. build/gds/mosh_sampler.gds was made there
by `make layout`; its geometry is identical to the working checkout's (KLayout LayoutDiff).
The export kept the run away from files that other work edits in the checkout; see Failures
below.

- Simulator: ngspice-45 through signoff, options reltol=1e-5 as in every configuration, one
  thread, seed 1, nominal devices (no mismatch).
- Netlist: the sampling network from the extraction of the drawn core (Magic, capacitance
  only); the OTA, CMFB, bias and clock generator from the schematic with junction areas and
  estimated wire loads; the kit's sky130_fd_sc_hd__inv_2 drives CLK.
- Corners: ss_hot (ss, 1.62 V, 125 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
  125 C, low), hot because leakage is.

The deck long/restart.sp warms up as benches/droop.sp does: 12 periods of -0.6, 0 and
+0.6 V differential through 1 kOhm a side into the SAR load, from outputs set to VCM, and no
figure unless the output common mode moved less than 1 mV over the last warm-up period
(0.42 mV at ss_hot, 0.71 mV at ff_hot). The input then stays at +0.6 V. The clock stops for
tstop in one of two states:

- CLK high (track) from 60 us, `clk_idle_high=1`: the state a SAR controller waits in
  between conversions, since the next falling edge then takes the sample at once. S1 tracks
  the input, S3 holds the summing nodes at VCMI and S4 shorts the outputs.
- CLK low (hold) from the sampling edge at 62.5 us, `clk_idle_high=0`: the last sample held,
  the summing nodes floating.

The clock then starts again with a whole 2.5 us track phase, and the deck reads the held
error (differential output minus input) at the end of each of the next 40 holds, 20 ns
before CLK rises, interpolated between time points at full precision as benches/dc.sp
reads its levels. long/restart_post.py takes the mean of holds 31 to 40 as the steady error
(they must agree within 0.05 LSB, or there is no figure), and prints samples_to_valid: the
number of holds from the first one after the restart up to the last whose error lies 0.5
LSB (0.586 mV, LSB = 1.2 V / 1024) or more from the steady error. A converter that discards
that many samples reads every later one within half an LSB of the steady error; in every
run the band was not left again within the 40 holds.

The longest time step is 1 us (.param tmax), so a stopped clock costs few steps. On a 20 us
stop at ss_hot (a short check with an earlier version of the deck, on the circuit of commit
4beb4da, without the OTA's load), tmax = 5 ns and 1 us gave held errors within 0.5 uV
(0.0004 LSB) of each other, with CLK high and low.

## Samples to discard

samples_to_valid against the stop length, on the circuit of d1fb911 (the runs above); the
entries marked failing are those that the circuit as it is now was seen to miss:

| Stop | ss_hot, CLK high | ss_hot, CLK low | ff_hot, CLK high | ff_hot, CLK low |
|---|---|---|---|---|
| 1 ms | 0 | 0 | 0 | 0 |
| 3 ms | 0 | 0 | 0 | 0 |
| 10 ms | 1 | 0 | 1 | 0 |
| 30 ms | 3 | 1 | 2: failing, more samples lost now | 1 |
| 100 ms | 4 | 3 | 3: failing, more samples lost now | 2 |
| 1 s | 4 | not run | 3: failing (below) | not run |

On the circuit of d1fb911, after 1 s the first holds were the same as after 100 ms to within
2 uV, and CMC and the outputs stood where they stood at 100 ms: there the state had reached
its limit, so a longer stop was expected to need no more samples discarded than 4 at ss_hot
and 3 at ff_hot (longer stops were not run).

That bound does not carry over to the circuit as it is now, with the bootstrapped switch and
the sampler, OTA and CMFB from their extractions. There the restart deck was seen to
lose more samples than the table lists at ff_hot with CLK high after 30 ms and after
100 ms, so a converter that discards the listed count reads a sample more than half an LSB
from the steady error. The 1 s stop was not run on this circuit; it is marked failing,
as its state was that of 100 ms on d1fb911. At ss_hot with CLK high the counts
after 1 ms and 10 ms were seen to hold on this circuit. No other entry was run on it, and no
count that covers every stop is known for it.

The steady error after the restart is the error before the stop: -0.1249 mV before and
-0.1251 mV after at ss_hot, -0.1415 and -0.1418 mV at ff_hot (the function bench's largest
held error at ss_hot is 0.1247 mV, README). Nothing of the stop is left once the first
holds are past.

![held error after a restart](plots/restart.png)

The plot (long/plots.py) is from the runs above.

## A stop in track with the bootstrapped switch

Since the bootstrapped switch Msw went in beside S1, a clock stopped in track also leaves
Msw's boosted gate without its refresh, and at 125 C it leaks. The deck prints Msw's VGS
(GATEP less INP) as the stop starts and as it ends, and the post script prints the first
hold's error itself (first_err_mv) beside its distance from the steady error. One run was
made on the circuit with the switch, the sampler extracted:
`signoff sim long/long.toml restart --corner ff_hot --at tstop=1m --at clk_idle_high=1`
on commit b86cdca, 2026-12-24.

| corner | stop | VGS at the start / end of the stop | first hold's error | steady error | from steady | samples to discard |
|---|---|---|---|---|---|---|
| ff, 1.98 V, 125 C | 1 ms, CLK high | 1.641 / 0.780 V | -0.168 mV | -0.194 mV | 0.026 mV | 0 |

Msw is nearly off by the end of the stop, and the transmission gate S1 carries the input alone,
so the first sample is as good as any. For the other stops on the circuit as it is now, see
Samples to discard above.

After the bootstrap's 5 V devices, the new rail order and the resized charger, off stack,
PH1Dx and bottom-plate discharge, the stop was run again at ss_hot:
`signoff sim long/long.toml restart --corner ss_hot --at tstop=1m --at clk_idle_high=1` on
commit 6a77108, 2026-12-25, the sampler extracted.

| corner | stop | VGS at the start / end of the stop | first hold's error | steady error | from steady | samples to discard |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 1 ms, CLK high | 1.395 / 1.220 V | -0.130 mV | -0.134 mV | 0.004 mV | 0 |

The gate leaks a little faster than before the wider 5 V devices (1.285 V at the end of the
same stop on 8caf3e0), and the first hold is as good as the steady ones.

## Held error of the first holds

Held error of holds 1 to 6 after the restart, minus the steady error, in mV, on the circuit of
d1fb911 (the runs above):

| Corner, CLK while stopped | Stop | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| ss_hot, high | 1 ms | -0.002 | 0.001 | 0.001 | 0.000 | 0.000 | 0.000 |
| ss_hot, high | 3 ms | -0.097 | -0.010 | 0.000 | 0.001 | 0.001 | 0.000 |
| ss_hot, high | 10 ms | -16.284 | -0.515 | -0.054 | -0.005 | 0.001 | 0.002 |
| ss_hot, high | 30 ms | -491.602 | -121.357 | -5.049 | -0.230 | -0.027 | -0.002 |
| ss_hot, high | 100 ms | -524.548 | -436.729 | -38.551 | -1.257 | -0.102 | -0.011 |
| ss_hot, low | 1 ms | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| ss_hot, low | 3 ms | -0.002 | 0.001 | 0.002 | 0.000 | 0.000 | 0.000 |
| ss_hot, low | 10 ms | -0.136 | -0.016 | -0.001 | 0.001 | 0.001 | 0.000 |
| ss_hot, low | 30 ms | -15.423 | -0.495 | -0.053 | -0.005 | 0.001 | 0.002 |
| ss_hot, low | 100 ms | -451.229 | -34.580 | -1.101 | -0.095 | -0.010 | 0.000 |
| ff_hot, high | 1 ms | 0.018 | 0.010 | 0.005 | 0.003 | 0.001 | 0.001 |
| ff_hot, high | 3 ms | 0.034 | 0.023 | 0.014 | 0.008 | 0.004 | 0.003 |
| ff_hot, high | 10 ms | -2.542 | 0.038 | 0.032 | 0.020 | 0.013 | 0.006 |
| ff_hot, high | 30 ms | -543.464 | -99.797 | -0.184 | 0.037 | 0.029 | 0.018 |
| ff_hot, high | 100 ms | -555.843 | -540.556 | -65.523 | -0.079 | 0.037 | 0.029 |
| ff_hot, low | 1 ms | 0.007 | 0.004 | 0.002 | 0.001 | 0.001 | 0.000 |
| ff_hot, low | 3 ms | 0.017 | 0.010 | 0.006 | 0.003 | 0.001 | 0.001 |
| ff_hot, low | 10 ms | 0.035 | 0.024 | 0.015 | 0.009 | 0.004 | 0.002 |
| ff_hot, low | 30 ms | -2.328 | 0.038 | 0.031 | 0.021 | 0.012 | 0.006 |
| ff_hot, low | 100 ms | -537.713 | -39.175 | -0.008 | 0.036 | 0.026 | 0.016 |
| ss_hot, high | 1 s | -524.547 | -436.729 | -38.551 | -1.257 | -0.102 | -0.011 |
| ff_hot, high | 1 s | -555.843 | -540.557 | -65.523 | -0.079 | 0.037 | 0.029 |

After 1 and 3 ms every hold is within 0.1 mV of the steady error. Each run's post.log lists
all 40 holds with the output common mode beside them.

## What the stop does

The runs print CMC and the output common mode as the stop starts and as it ends. With CLK
high, CMC hardly moves (-0.24 mV over 1 ms at ss_hot): the common-mode loop holds it where
the OTA needs it, so the charge that leaks off the CMFB's capacitors moves the output common
mode instead. It rises at a steady 37 mV/ms at ss_hot and 52 mV/ms at ff_hot (1, 3 and
10 ms agree), 24-26 and 32-35 mV/ms with CLK low. At the capacitance on CMC with Cr across Cc
in track, about 0.8 pF, 37 mV/ms is about 30 pA; which devices carry it was not separated
here. The design review's estimate was 2 mV/ms at CMC. Once the outputs reach the upper
rail (1.58 V at ss_hot and 1.92 V at ff_hot after 30 ms) the loop can no longer follow, and
CMC itself falls: to 0.38 V at ss_hot after 30 ms and to 0.04 V after 100 ms, from 0.69 V.

After the restart the switched-capacitor CMFB halves the common-mode error every period
(Cr = Cc), and the output common mode walks back: 1.58, 1.53, 1.29, 1.13, 1.02, 0.96 V at
the ends of the first six holds after 100 ms at ss_hot. A held sample is wrong while the
common mode stands more than about 0.18 V above VCM at ss_hot (1.62 V) or 0.45 V at ff_hot
(1.98 V), where the output that carries VCM + 0.3 V comes within 0.24 and 0.33 V of the
supply and runs into the top of its swing: the first holds after a long stop come out
clipped, 0.45-0.56 V below the input.

## What was not run

Only the +0.6 V input: -0.6 V puts the other output at the top and is the mirror image, and
smaller inputs leave more headroom. Only 125 C: the leakage falls by orders of magnitude at
27 C and below. No mismatch samples, no stops between 100 ms and 1 s, none longer than 1 s,
and none with CLK low longer than 100 ms. The typical corner and the cold corners were not
run.

## Failures

- A first start of `make restart` in the working checkout, at 08:16, read
  cells/mosh_ota.spice while other work had it modified and not yet committed (the 1 pF
  output load, committed later as d1fb911). It was stopped after a minute. A complete set of
  the first command was then run in an export of commit 4beb4da (the circuit before that
  load), 08:17 to 08:38; it gave the same samples_to_valid in all 20 runs, steady errors
  within 0.6 uV of those above, and the clipped first holds within 0.4 mV. Its 1 s runs
  were stopped when the circuit changed. The figures here are from the export of 670f2b0
  only.
- The deck first wrote its held errors without an index column (wrdata makes the first
  vector of a new plot its scale), and the post script refused the file ("holds not numbered
  0, 1, 2, ..."). The deck now writes the hold index as the scale.
- `rusage totaltime` prints nothing in ngspice-45; the decks use `rusage time`, which prints
  the CPU time of the analysis.

## CPU time

The transient's CPU time as ngspice printed it (`rusage time`): 60-75 s for 1 to 10 ms,
85-97 s for 30 ms and 142-143 s for 100 ms, at either corner; 902 and 910 s for 1 s. The 20
runs of the first command took 1745 s of CPU in all.
