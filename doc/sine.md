# Coherent sine through the whole circuit

The specification's SNDR row is judged on the error model (doc/model.md), since 1024 held
samples are too long a transient for CI. This note records the transistor transient of the
same test tone through the whole circuit, run once outside CI at three corners. ngspice's
transient has no device noise, so the SNDR here is distortion and settling only
("noise-free"); it checks the model's distortion-only SNDR, not the row.

## How the run was made

`make sine` runs the bench `sine` of long/long.toml (a configuration outside signoff/, not
in CI), the three corners side by side, each in its own run folder:

```
signoff sim long/long.toml sine --corner tt,ss_cold,ss_hot -j 3 --out build/signoff/long-sine
```

Run on 2026-12-24 from 08:53 to 09:36 UTC, in an export of commit 670f2b0 (`git archive`;
the circuit of d1fb911, with the OTA's 1 pF output load a side) with the files not yet
committed copied in: long/long.toml, long/sine.sp, long/sine_post.py and the Makefile's
targets; the run folders are build/signoff/long-sine of that export. The circuit, the
benches and model/spectrum.py are unchanged from 670f2b0 to 9816f1b.
build/gds/mosh_sampler.gds was made there by `make layout`; its geometry is identical to
the working checkout's (KLayout LayoutDiff).

- Simulator: ngspice-45 through signoff, options reltol=1e-5 as in every configuration,
  one thread, seed 1, nominal devices (no mismatch); `tran 5n` as in benches/dc.sp, so no
  step is longer than 5 ns.
- Netlist: the sampling network from the extraction of the drawn core (Magic, capacitance
  only); the OTA, CMFB, bias and clock generator from the schematic with junction areas and
  estimated wire loads; the kit's sky130_fd_sc_hd__inv_2 drives CLK.
- Corners, as in signoff/mosh.limits.toml: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
  resistors and capacitors high), ss_hot (ss, 1.62 V, 125 C, high).

The deck long/sine.sp has the sources, loads and checks of benches/dc.sp: 1 kOhm a side
from ideal sources around VCM = 0.9 V, the SAR array (2 pF a side) on the outputs, the
clock through the kit inverter, outputs set to VCM at the start, and 12 warm-up periods of
-0.6, 0 and +0.6 V. No samples are written unless the output common mode moved less than
1 mV over the last warm-up period. From 60 us the input is a 0.6 V-peak differential sine
at 487/1024 x 200 kHz = 95117.1875 Hz. The held output of each of the next 1024 holds is
read 20 ns before its end (65 us + k x 5 us - 20 ns), interpolated between time points at
full precision, and written with the input at the sampling edge to sine_held.txt in the run
folder. The post script long/sine_post.py reads it with model/spectrum.py, which checks that
there are exactly 1024 finite samples, and prints the SNDR, the harmonics 2 to 9 folded into
the first Nyquist zone, the largest other bin and the gain (held tone against the input's
tone at the sampling edges).

## Results

Figures as long/sine_post.py printed them (run.log and post.log of each corner's folder);
SNDR and THD against the tone, harmonics in dBc at their folded bins (HD3 at 85.4 kHz, HD5
at 75.6 kHz, HD7 at 65.8 kHz, HD9 at 56.1 kHz; the even ones are below -136 dBc):

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| SNDR, noise-free (sine_sndr_db) | 94.33 dB | 71.03 dB | 86.84 dB |
| THD, harmonics 2 to 9 | -94.37 dB | -71.03 dB | -86.85 dB |
| HD2 | -146.28 dBc | -154.57 dBc | -145.97 dBc |
| HD3 | -94.48 dBc | -71.25 dBc | -87.00 dBc |
| HD5 | -110.78 dBc | -84.23 dBc | -101.80 dBc |
| HD7 | -123.31 dBc | -99.78 dBc | -114.10 dBc |
| HD9 | -127.87 dBc | -121.42 dBc | -132.12 dBc |
| largest bin besides the tone | HD3 | HD3 | HD3 |
| noise and distortion, rms | 8.14 uV | 119.09 uV | 19.29 uV |
| held tone, peak | 599.85 mV | 599.80 mV | 599.75 mV |
| gain, held tone / input tone | 0.99975 | 0.99967 | 0.99958 |
| output common mode in track against VCM, end of warm-up | 5.23 mV | 0.95 mV | 4.52 mV |
| common-mode drift over the last warm-up period (check, below 1 mV) | 0.11 mV | 0.20 mV | 0.42 mV |
| held samples written, all finite | 1024 | 1024 | 1024 |
| CPU time of the transient (`rusage time`) | 2241 s | 2335 s | 2123 s |
| time points | 1634329 | 1672440 | 1594442 |

The worst corner is ss_cold, 71.0 dB, 11 dB above the specification's 60 dB before any
noise. SNDR and THD agree within 0.05 dB at every corner: what is not the tone is nearly all
odd harmonics, and the rest of the spectrum lies near -145 dBc, so settling and the reading
add nothing measurable.

![spectrum of the held samples](plots/sine_spectrum.png)

The plot (long/plots.py) is from the same run.

The error model's distortion-only SNDR on the same circuit, first from the whole run on
d1fb911 and then after the model was mended (model bench at every corner on 9816f1b, run M
of the datasheet), against this run:

| Corner | transistors, this run | model on d1fb911 | model on 9816f1b | transistors HD3 | model HD3 on 9816f1b |
|---|---|---|---|---|---|
| tt | 94.33 dB | 97.14 dB | 94.09 dB | -94.48 dBc | -94.20 dBc |
| ss_cold | 71.03 dB | 71.08 dB | 70.79 dB | -71.25 dBc | -71.01 dBc |
| ss_hot | 86.84 dB | 87.13 dB | 86.33 dB | -87.00 dBc | -86.46 dBc |

At tt the first model gave 2.8 dB less distortion than the transistors, more than the 2 dB
the model may differ by. Its tracking term took Cs + Cbp as one number, the mean over the
track sweep, while the switches' junctions make it vary from 3.310 to 3.378 pF over the
input range at tt; where Ron hardly varies, as at tt, that variation sets about a third of
the third harmonic. The model now takes the capacitance at each level from the same track
run (Design failures, "The model's tracking distortion 2.8 dB low at tt"), and agrees with
the transistors within 0.51 dB at all three corners. ss_cold is where S1's on-resistance
varies most over the input range (587 Ohm peak to edge), the term behind the tracking
distortion (DR-6). The model's SNDR with its noise estimate added (69.00 dB at ss_cold in
run M) is the figure the sndr row judges.

## With the bootstrapped switch

The same bench was run on the circuit with the bootstrapped switch Msw beside S1 (commit
e23b42c, whose circuit the later commits keep), at tt and ss_cold only:
`signoff sim long/long.toml sine --corner tt,ss_cold -j 2 --out build/lead/sine`, started
2026-12-24 16:17 UTC, sampler extracted, reltol 1e-5. The model's figures are those of the
model bench in the clean-clone run of commit 1774174, the same circuit.

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model |
|---|---|---|---|---|
| SNDR, noise-free | 103.98 dB | 104.78 dB | 95.83 dB | 99.23 dB |
| HD3 | -104.08 dBc | -104.79 dBc | -96.04 dBc | -99.51 dBc |
| HD5 | -131.29 dBc | | -109.41 dBc | |
| noise and distortion, rms | 2.68 uV | | 6.85 uV | |
| gain, held tone / input tone | 0.99975 | | 0.99966 | |
| CPU time of the transient | 4652 s | | 4828 s | |

At ss_cold the switch takes the transistors' SNDR without noise from 71.03 to 95.83 dB. The
model agrees within 0.8 dB at tt, but at ss_cold it reads 3.4 dB better than the transistors,
outside the 2 dB that the two are held to. Its tracking term now sees a switch of about 70 Ohm
behind the 1 kOhm source, so what is left of the distortion comes from the capacitance at the
bottom plate and input against level and from effects the model leaves out; which one was not
found in this run. The model was not changed to fit it, and the gap is on the pending list.
The CPU times are about twice those of the first run because the machine was shared.

## At 0.8 V peak, the range at 1.62 V

With the range widened to +-0.8 V the same bench ran once more at ss_cold, at 0.8 V peak:
`signoff sim long/long.toml sine --corner ss_cold --at vpk=0.8 --out build/signoff/sine-080`
on commit 2c20e0a (the deck takes its peak as vpk since), sampler extracted, reltol 1e-5,
2026-12-25, 2669 s of analysis. That commit has the bootstrap before its last three sizing
steps (6a77108, doc/boot.md), which this bench has not seen. The model's figures are the model bench at ss_cold with
`--at amplitude=0.8` on the same commit (doc/model.md).

| Figure | ss_cold, transistors | ss_cold, model |
|---|---|---|
| SNDR, noise-free | 92.52 dB | 96.26 dB |
| HD3 | -92.81 dBc | |
| HD5 | -104.83 dBc | |
| HD7 | -115.27 dBc | |
| noise and distortion, rms | 13.38 uV | |
| held tone, peak | 799.71 mV | |
| gain, held tone / input tone | 0.99964 | |
| common-mode drift over the last warm-up period (check, below 1 mV) | 0.21 mV | |

The transistors stay 32 dB clear of the specification's 60 dB before noise, and the model's
SNDR with its noise estimate at this peak is 76.56 dB. The model reads 3.7 dB better than the
transistors here, against 3.4 dB at 0.6 V, so the gap grows only a little with the peak.

The bench then ran once more at the same peak and corner on the circuit with the bootstrap's
last sizing, the commit of the README's whole run: `signoff sim long/long.toml sine --corner
ss_cold --at vpk=0.8 --out build/signoff/sine-080` on a clean clone of commit 16e5f2d,
2026-12-25, sampler extracted, reltol 1e-5, 2695 s of analysis (2831 s wall, beside other
runs). The model's figures are those of the range_sndr row at ss_cold in the whole run of the
same commit (doc/model.md).

| Figure | ss_cold, transistors, 16e5f2d | ss_cold, model, 16e5f2d |
|---|---|---|
| SNDR, noise-free | 92.42 dB | 96.03 dB |
| HD3 | -92.71 dBc | -96.47 dBc |
| HD5 | -104.73 dBc | -106.72 dBc |
| HD7 | -114.96 dBc | |
| noise and distortion, rms | 13.54 uV | |
| held tone, peak | 799.71 mV | |
| gain, held tone / input tone | 0.99964 | |
| common-mode drift over the last warm-up period (check, below 1 mV) | 0.20 mV | |

The last sizing moved the transistors by 0.10 dB and the model by 0.23 dB, and the gap is
3.6 dB. The third harmonic, which sets both figures, is 3.8 dB apart, so the gap lies there.

## The gap at ss_cold: the level at the start of track

The missing term is taken to grow with the tone's frequency, as the tracking terms do; those
earlier runs at other tones were not kept, so no figure of theirs is given here. One candidate is a term that depends on the input at the start of each track
rather than at its end: the boost capacitor's charge is shared with the gate's junctions when
it is switched onto the input, and in a 95 kHz tone the input at the start of track differs
from the one sampled by about 85 degrees of phase. The model's tracking term reads Ron and
C_track only at the level being sampled.

We measured that dependence directly. A scratch copy of benches/ron.sp (not committed) held the
level mirrored about VCM through each hold (2 VCM - L) and ramped it back to L over the first
100 ns of track, so each level is sampled after starting from the opposite side of the range.
Both decks ran through `signoff sim` at ss_cold on commit 2c20e0a, sampler extracted, reltol
1e-5, 2026-12-25:

| level L | Ron, standard | Ron, mirrored start | difference | C_track, both |
|---|---|---|---|---|
| 0.45 V | 67.35 Ohm | 68.83 Ohm | +1.48 Ohm | 3654.9 fF |
| 0.70 V | 80.14 Ohm | 80.84 Ohm | +0.70 Ohm | 3660.5 fF |
| 0.90 V | 84.62 Ohm | 84.62 Ohm | 0.00 Ohm | 3710.5 fF |
| 1.10 V | 77.20 Ohm | 76.53 Ohm | -0.67 Ohm | 3717.0 fF |
| 1.35 V | 68.98 Ohm | 67.60 Ohm | -1.38 Ohm | 3714.1 fF |

Ron at the end of track does depend on where the track started, by up to 1.5 Ohm (2 %), and
C_track does not (within 0.1 fF). The dependence is nearly odd in the start level, so the two
sides' terms come out alike and cancel in the differential output. The even part left over is
about 0.05 Ohm at 0.9 V of difference, which gives some tens of nV at 95 kHz with 3.7 pF,
against roughly 5 uV rms that separate the transistors (6.85 uV) from the model (about 4.6 uV)
at ss_cold. This is not the missing term, so the model was not changed. The gap stays on the
pending list with its cause not found.

## Checks before the run

The deck was first run short: 16 samples with 7 cycles (`--at samples=16 --at cycles=7`,
the same deck and post script), at tt and ss_hot, on the same export. The post script read
16 finite samples; the warm-up check read 0.11 mV at tt and 0.42 mV at ss_hot. The
interpolation that reads the held samples was timed on a 2.6-million-point record of an
ideal sine: 95 ms a read, about 3 minutes for 2048 reads, and within 0.09 uV of the exact
values.

## Failures

- The first version of the deck ran the tone from t = 0, through the warm-up. In its first
  full run (`make sine` in the working checkout, commit 4beb4da, 08:04 to 08:49) the
  warm-up check stopped tt (1.06 mV, 2451 s of CPU) and ss_hot (3.26 mV) from writing any
  samples, and ss_cold was stopped by hand. Once settled, the common mode in track moves
  with the signal by a few mV from one period to the next, which the check cannot tell from
  a loop still settling. The deck now warms up as benches/dc.sp does and starts the tone at
  60 us (doc/failures.md).
- The post script first took the tone of the input samples through model/spectrum.py's
  analyse, which refuses an exact tone ("nothing but the tone"); it now reads only the
  input's tone bin, for the gain.
- `rusage totaltime` prints nothing in ngspice-45; the deck uses `rusage time`.

## What was not run

No device noise (the transient has none; the noise is the model's, an estimate from
.noise), no mismatch, no clock jitter, no SAR kickback, only one tone, two peaks (0.6 V, and
0.8 V at ss_cold alone), and not the corner ff_cold of the specification. With the bootstrapped switch, ss_hot was not
run either.
