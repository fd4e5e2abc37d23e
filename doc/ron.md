# Switch on-resistance

Each side's input switch is the transmission gate S1 with the bootstrapped NMOS Msw beside
it. Their resistance Ron(v) from INx to BPx, with the capacitance behind it, sets the
tracking distortion, so the ron bench measures both at every corner and the error model
reads the same table. Msw conducts only once its boot capacitor Cb has been charged in a
hold. An operating point leaves Cb empty and Msw off, so the bench is one transient with
the phases running, and an AC sweep at DC levels is kept only for S2 and S4.

## The bench

benches/ron.sp instantiates the sampler alone, with INN and both outputs at VCM.

| item | value |
|---|---|
| clock | 500 kHz (2 us), hold in the first half, track in the second |
| phases | pulse sources with 0.5 ns edges, each through a sky130_fd_sc_hd__inv_2 |
| phase order at the end of track | PH1E falls, PH1 and PH1B 4 ns later, PH2 rises 4 ns after that |
| phase order at the start of track | PH2 falls, PH1E rises 4 ns later, PH1 and PH1B 4 ns after that |
| input INP | staircase of 37 levels, 0.45 to 1.35 V in 25 mV steps, plus a 20 mV, 10 MHz tone |
| level steps | a quarter period into each hold (a 10 ns ramp), after one warm-up period |
| window | the last 5 tone cycles of each track, ending 10 ns before PH1E falls |
| time step | at most 2 ns (50 steps a tone cycle) |
| S2 | AC at 10 kHz in hold, OUTP at 0.6 to 1.2 V in 50 mV steps |
| S4 | AC at 10 kHz in track, OUTP at VCM |

The deck resamples each window at 50 points a tone cycle and writes ron_track.txt
(level, tone_hz, v_in, v_bp, v_sum, i_in, i_s3), with i_in the current into INP and i_s3
the current out through S3 to VCMI. model/measure.py takes the tone's complex amplitude of
each column over the window's whole cycles and forms, at each level:

| quantity | from the phasors |
|---|---|
| Ron | Re(2 (V_in - V_bp) / (I_in + I_S3)) |
| Cs | Im(I_S3 / (V_bp - V_sum)) / w |
| C_track | Cs + Im((I_in - I_S3) / V_in) / w |

Ron uses the mean of the two currents because the switch's own capacitance takes their
difference, half at each end, as in the AC sweep it replaces. Note that SUMP is not still at
10 MHz: S3 (5.2 kOhm at ss_cold) and Cs put a pole near the tone. Cs is therefore read
against the voltage across it, and C_track is built from Cs and the parasitic current,
which gives what the source charges while S3 holds SUMx at the signal's frequencies.

S2 and S4 are measured on the same instance before the transient. For S2, SUMP is tied
to VCMI through Rtie (1 mOhm during the AC runs, 1e15 Ohm in the transient). For S4, Vstate
turns every phase input over, so the operating point is the track state.

The post script model/ron.py prints the Ron table with C_track and Cs, S2's table and the
figures:

| figure | meaning |
|---|---|
| ron_mean_ohm, ron_max_ohm | mean and highest Ron over the 25 levels from 0.6 to 1.2 V |
| ron_var_ohm | highest less lowest Ron over the same levels |
| ron_s2_ohm, ron_s2_max_ohm | S2 at 0.9 V and at its highest over 0.6 to 1.2 V |
| ron_s4_ohm | S4 at VCM |

The mean now averages 25 levels where the AC sweep took 13. Where the gate alone peaks
sharply this moves the mean (ss_cold: 521.1 against 513.7 Ohm on the same circuit) while
the levels themselves agree (below).

## Choices and accuracy

The tone is small so that Ron is read at a level, and fast so that the drop across the
switch stands well clear of the tolerance. With the pair at ss_cold (Ron 66 Ohm) the drop
is 0.16 to 0.20 mV against reltol x 0.9 V = 9 uV.

| check | run | result |
|---|---|---|
| reltol 1e-6 against 1e-5 | ron bench, ss_cold, pair, schematic | ron_mean_ohm 65.8808 / 65.8792, ron_var_ohm 9.92278 / 9.92124, ron_max_ohm 69.8526 / 69.8502 |
| 200 kHz clock, 2.5 us track | the same deck at tclk = 5 us, ss_cold, pair, schematic | Ron 0.01 to 0.04 % above the 500 kHz run at every level, Cs identical |
| step left to the step control | tone only in the windows, steps up to 50 ns, reltol 1e-6 | Cs and C_track scattered by up to 0.4 % from level to level, so the 2 ns step is kept |

The 500 kHz clock keeps the run short. Each track has settled within about 0.1 us (S3 and
Cs take 17 ns at ss_cold), so a longer track only adds the droop of the boosted gate, which
the 200 kHz run shows to be negligible.

Run time of the deck on one thread, schematic, reltol 1e-5: about 20 s a corner for the
pair (19.7 s at ss_cold) and 13 to 16 s for the gate alone, 25 to 28 s when a second run
shares the machine, and 26 s at reltol 1e-6. The model bench runs the same deck, then its
own, in 105 to 115 s a corner.

## Gate alone and the pair

The gate alone is commit b3f895c, exported with `git archive` and the new deck, post
script and model files copied in. The pair is the same commit with the bootstrapped
sampler (cells/mosh_sampler.spice as in this change). Both were run on the schematic:

```
signoff sim CONFIG ron --corner C --schematic --out build/ron/...
```

where CONFIG has the [library], the inverter cell and [spice] of signoff/mosh.toml, the
sampler's layout key left out, and the ron bench of signoff/mosh.toml (reltol 1e-5,
seed 1). Ron in Ohm a side, printed by model/ron.py (post.log of each run):

| corner | switch | 0.45 V | 0.60 V | 0.75 V | 0.90 V | 1.05 V | 1.20 V | 1.35 V | mean | peak to edge |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | gate | 263.7 | 301.8 | 304.4 | 292.4 | 277.4 | 236.0 | 192.1 | 286.6 | 71.1 |
| tt | pair | 60.2 | 62.7 | 63.4 | 63.4 | 63.1 | 61.1 | 58.0 | 63.0 | 2.3 |
| ss_cold | gate | 264.7 | 384.7 | 679.9 | 713.7 | 384.0 | 252.2 | 193.0 | 521.1 | 550.9 |
| ss_cold | pair | 57.5 | 62.6 | 68.2 | 69.4 | 64.7 | 59.9 | 56.2 | 65.9 | 9.9 |
| ss_hot | gate | 477.3 | 510.9 | 488.4 | 450.0 | 373.6 | 293.9 | 241.7 | 428.7 | 217.0 |
| ss_hot | pair | 102.4 | 105.2 | 105.5 | 104.8 | 101.0 | 94.9 | 89.3 | 102.9 | 10.7 |
| ff_cold | gate | 159.1 | 177.2 | 178.2 | 172.4 | 169.2 | 168.1 | 150.8 | 173.4 | 11.8 |
| ff_cold | pair | 39.6 | 41.0 | 41.3 | 41.2 | 41.2 | 41.4 | 40.4 | 41.2 | 0.4 |

Msw adds 14 to 23 fF to C_track at the levels shown (at 0.9 V, ss_cold: 3517.2 fF for the
gate, 3539.1 fF for the pair). Cs reads 3005.5 fF at tt, 3384.1 fF at ss_cold and ss_hot
and 2648.7 fF at ff_cold in both trees.

The model's SNDR without noise for the 0.6 V-peak, 95 kHz tone, from
`signoff sim CONFIG model --corner C --schematic` with the model bench of signoff/mosh.toml
in each tree. The pair's runs used the working tree's other blocks at the time, with
changes beside the sampler's, so their hold figures can differ slightly from the gate's.

| corner | gate sndr_distortion_db | gate hd3_dbc | pair sndr_distortion_db | pair hd3_dbc |
|---|---|---|---|---|
| tt | 95.78 | -95.89 | 103.85 | -103.85 |
| ss_cold | 71.70 | -71.95 | 100.84 | -101.15 |
| ss_hot | 89.23 | -89.33 | 98.95 | -99.08 |
| ff_cold | 104.06 | -104.07 | 103.90 | -103.93 |

With Msw beside it, HD3 at ss_cold falls by 29 dB and at ss_hot by 10 dB. At ff_cold the
gate alone is already flat (11.8 Ohm peak to edge), and the pair moves the SNDR by less
than 0.2 dB.

The pair as it was built in the end (two more bootstrap devices a side, and the bias with
VCMI at 10/18 of VCM) was run on its extracted core in the clean-clone run of commit 1774174
(`bash .ci/run`, 2026-12-24, the ron and model benches of signoff/mosh.toml):

| corner | mean | peak to edge | sndr_distortion_db | hd3_dbc |
|---|---|---|---|---|
| tt | 66.7 | 2.2 | 104.78 | -104.79 |
| ss_cold | 73.3 | 10.0 | 99.23 | -99.51 |
| ss_hot | 110.7 | 9.7 | 99.11 | -99.22 |
| ff_cold | 43.4 | 0.7 | 105.28 | -105.29 |

The extracted core reads 2 to 8 Ohm above the schematic's mean in the table above, which has
the wiring of Msw and S1 to the bottom plate as its likely cause, and the SNDR without noise
stays within 2 dB of the schematic's.

## The transient against the AC sweep

On the gate alone, the AC sweep of commit b3f895c (benches/ron.sp there, run as a bench
`ron_ac` in the same export and configuration) and the transient agree at the 13 levels
from 0.6 to 1.2 V:

| corner | AC mean | transient mean | AC highest | transient highest | AC peak to edge | transient peak to edge | largest difference |
|---|---|---|---|---|---|---|---|
| tt | 285.89 | 285.77 | 306.87 | 306.75 | 70.86 | 70.74 | 0.07 % |
| ss_cold | 513.67 | 512.85 | 805.21 | 798.62 | 553.31 | 546.41 | 0.82 % |
| ss_hot | 427.79 | 427.60 | 511.36 | 510.92 | 217.60 | 216.99 | 0.09 % |
| ff_cold | 173.34 | 173.33 | 179.76 | 179.71 | 11.60 | 11.62 | 0.04 % |

The one larger difference is at the gate's sharp peak at ss_cold, where the transient reads
6.6 Ohm lower at 0.85 V. About a third of it is the tone's own averaging over +-20 mV
(R'' a^2 / 8 with R'' = -43 kOhm/V^2 there); the rest has not been traced. With the pair
the curvature is a hundred times smaller, so the averaging is below 0.03 %.
