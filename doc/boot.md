# Bootstrapped input switch

Each side of the sampler has a bootstrapped NMOS, Msw (xmswp, xmswn, W/L = 10/0.15 lvt), in
parallel with the transmission gate S1 from INx to the bottom plate BPx. The gate stays and
carries the input alone whenever Msw is off (a clock stopped in track, for example). Msw is
there to keep the on-resistance low and flat at 1.62 V, where the gate's PMOS half fades at
the top of the range.

## How it works

In hold, the boot capacitor Cb (400 fF MIM) is charged to VDD. Its top plate BOOTTx is pulled
to VDD by the charger, a 5 V PMOS whose gate is Msw's gate GATEx (at VSS in hold), and its
bottom plate BOOTBx goes to VSS through a small NMOS on PH2. GATEx is held at VSS by the off
stack, two NMOS in series with the middle node OFFMx. The upper one is a 5 V device with its
gate at VDD, the lower one is on PH1B.

The boost runs on a local phase PH1Dx, which is PH1B inverted inside the sampler, one for each
side. When PH1 rises, PH1B falls and releases GATEx from the off stack, and only then does
PH1Dx rise. PH1Dx pulls PASSGx (the gate of the pass PMOS) down to the bottom plate, so the
pass PMOS puts the top plate onto GATEx, and a second NMOS on PH1Dx (xink) pulls the bottom
plate up from INx. As GATEx rises, it turns on the NMOS from the bottom plate to INx and the
NMOS that keeps PASSGx on the bottom plate. Cb then stands between INx and GATEx, and Msw
sees a VGS close to VDD Cb/(Cb + C_G) whatever the input. In track an NMOS on PH1 (xprep)
holds OFFMx near VDD - Vth, so the lower NMOS of the stack never has the full supply across
it when PH1B's edge arrives.

When PH1 falls, PH1B rises. The stack starts to discharge GATEx, and PH1Dx falls, so PASSGx
returns to VDD and the pass PMOS opens. As GATEx falls, the charger turns on and brings the
top plate down to VDD. The bottom plate, now floating, follows it down through Cb, and PH2
takes what is left to VSS a few ns later. Msw opens after PH1E, so the sampling instant stays
on PH1E. Its channel charge lands on the floating bottom plate and moves SUMx, not the sample.

| net | in hold | in track |
|---|---|---|
| GATEx | VSS | INx + about 0.86 VDD |
| BOOTTx | VDD | INx + VDD |
| BOOTBx | VSS | INx |
| PASSGx | VDD | INx |
| OFFMx | VSS | VDD - Vth |
| PH1Dx | VSS | VDD |

These nets and BPx are labelled in the drawn core, so the testbench probes them by name in the
schematic and in the extraction alike.

| device | type | W/L (um) | between | gate | role |
|---|---|---|---|---|---|
| xmsw | nfet_01v8_lvt | 10/0.15 | INx, BPx | GATEx | the switch |
| xcb | cap_mim_m3_1 | 14 x 14 | BOOTTx, BOOTBx | | boot capacitor |
| xchg | pfet_g5v0d10v5 | 6/0.5 | VDD, BOOTTx | GATEx | charger, well on BOOTTx |
| xbot | nfet_01v8 | 0.5/0.15 | BOOTBx, VSS | PH2 | bottom plate to VSS in hold |
| xin | nfet_01v8 | 2/0.15 | BOOTBx, INx | GATEx | bottom plate on the input in track |
| xink | nfet_01v8 | 1/0.15 | BOOTBx, INx | PH1Dx | the same as the boost starts |
| xpass | pfet_01v8 | 2/0.15 | BOOTTx, GATEx | PASSGx | top plate onto the gate, well on BOOTTx |
| xpup | pfet_01v8 | 3/0.15 | PASSGx, VDD | PH1Dx | pass PMOS off in hold |
| xkick | nfet_01v8 | 0.5/0.15 | PASSGx, BOOTBx | PH1Dx | starts the boost |
| xpg | nfet_01v8 | 0.5/0.15 | PASSGx, BOOTBx | GATEx | keeps the pass PMOS on |
| xdlyn, xdlyp | nfet_01v8, pfet_01v8 | 1/0.15, 3/0.15 | PH1Dx | PH1B | local boost phase |
| xload | nfet_01v8 | 3/2 | VSS | PH1Dx | about 50 fF of gate on PH1Dx |
| xoffa | nfet_g5v0d10v5 | 2/0.5 | GATEx, OFFMx | VDD | off stack, upper |
| xoffb | nfet_01v8 | 1/0.15 | OFFMx, VSS | PH1B | off stack, lower |
| xprep | nfet_01v8 | 1/0.15 | VDD, OFFMx | PH1 | stack's middle node in track |

## Testbench

benches/boot.sp drives the sampler from the clock generator alone, not from mosh_top. The
bootstrap connects only to INx, BPx and the phases, so ideal sources stand in for the OTA
outputs (VCM in track, moving to the sample just taken in hold), the CMFB and VCMI (0.5 V).
There is no common-mode loop to settle, so 35 us of simulated time is enough and a corner takes
about 12 s. Cb is charged by the first hold, and the first track read is at 10 us.

The input goes through 1 kOhm a side, as in every transient bench. Each track phase has one
level (-vpk, 0 and +vpk differential, vpk = 0.66 V by default, 10 % over the full scale), and
the level moves in the middle of the hold before it, over 1 us. In hold, Msw then has one end
of the range on its input side and the other on BPx, as a fast sine would give it.

| figure | meaning |
|---|---|
| vgs_min_ratio | lowest VGS of Msw over the last 2 us of the track at each level, gate to INx and to BPx, both sides, divided by VDD (row boot_vgs, at least 0.8) |
| stress_ratio, stress_at | largest \|VGS\|, \|VGD\| or \|VDS\| of Msw and of every 1.8 V bootstrap device on both sides, over three whole periods at +-vpk (20 to 35 us, every clock edge included), divided by VDD, and the device and pair that give it (row boot_stress, at most 1.0) |
| stress_5v_ratio | the same for the two 5 V devices a side, divided by their 5.5 V gate rating (row boot_stress_5v, at most 1.0) |
| turnoff_lead_ns | at each turn-off, the time from GATEx falling through Msw's threshold above the lower of its two ends to PH2 reaching 10 % (row boot_turnoff, at least 0) |
| over_vdd_ns | the longest time that one terminal pair of one 1.8 V device stands 10 mV or more over VDD in those periods, for the record |
| in_kick_mv | largest move of INx within 50 ns after PH1 falls, for the record |
| stress_quiet_ratio | stress_ratio without the first 50 ns after each CLK edge, for the record |

The 5 V rating and its citation are in the deck. The device list in the deck follows
cells/mosh_sampler.spice, one entry a device with its drain, gate and source. A device added
to the bootstrap must be added to that list too.

## Results

`signoff sim signoff/mosh.toml boot --corner CORNER` on commit 6a77108, 2026-12-25: the sampler
extracted from its drawn layout (capacitance only), the clock generator and the kit inverter
schematic, reltol 1e-5, nominal devices.

| corner | VDD | stress_ratio | device and moment | over_vdd_ns | vgs_min_ratio | stress_5v_ratio | turnoff_lead_ns | in_kick_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 1.0099 | xbotp VGS, PH2 18 mV over VDD as it starts to fall (25.000 us) | 0.57 | 0.858 | 0.449 (xoffan VDS) | 4.69 | 83.9 |
| ss_cold | 1.62 V | 1.0118 | xdlynp VDS, PH1DP 19 mV over VDD as PH1B rises (22.507 us) | 1.13 | 0.857 | 0.433 (xoffan VDS) | 6.79 | 54.7 |
| ss_hot | 1.62 V | 1.0103 | xbotp VGS, PH2 17 mV over VDD as it starts to fall (25.000 us) | 0.76 | 0.861 | 0.434 (xoffan VDS) | 7.94 | 84.1 |
| ff_cold | 1.98 V | 1.0090 | xdlynp VDS, PH1DP 18 mV over VDD as PH1B rises (32.503 us) | 0.33 | 0.851 | 0.459 (xoffan VDS) | 2.86 | 102.1 |

The same commit at the widest peak, `signoff sim signoff/mosh.toml boot --corner ss_cold --at
vpk=0.88` (0.8 V differential range plus 10 %): stress_ratio 1.0141 at xpassn VDS,
over_vdd_ns 1.28, vgs_min_ratio 0.853, stress_5v_ratio 0.454 (xoffap VDS, 2.50 V),
turnoff_lead_ns 6.78, in_kick_mv 70.0. At this peak the top of the range is 1.34 V, so more
is left on the bottom plate at turn-off and the pass PMOS leads again (see below). The 5 V
devices stand less than half their rating at every corner, and Msw is off 2.8 ns or more
before S2 closes.

Every row but boot_stress is met. The steady state stays within VDD everywhere
(stress_quiet_ratio 1.0000 at every corner), so what is left is a set of edges.

## Voltage across the devices

The largest figure is now between 0.9 and 1.2 % over VDD. It is made of several small
excursions of 10 to 20 mV, each a few ns long, and they now lie within 6 mV of each other.
At ss_cold on 6a77108:

| pair | ss_cold | cause |
|---|---|---|
| xdlyn VDS, xload VGS | 1.639 V | PH1Dx rises over VDD as PH1B rises at the start of hold. The local inverter's gate-to-drain charge comes in while neither of its devices conducts well, and INx, the bottom plate and the gate rise 55 mV at the same moment (S1's PMOS gates on PH1B kick the input) |
| xoffb VGS, xdlyn VGS | 1.637 V | PH1B itself, 17 mV over VDD as PH1 rises. The PH1B driver in the clock generator takes its input from PH1, and PH1's fast edge comes through the driver's gate-to-drain capacitance |
| xbot VGS | 1.637 V | PH2 itself, 17 mV over VDD at the start of its fall, the same effect in the PH2 driver, whose input HLDB switches in about 0.15 ns (largest at tt and ss_hot) |
| xpass VDS | 1.633 V | at turn-off the top plate comes down behind the gate, and the bottom plate rides on it (largest at 0.88 V peak) |

The second and third are the kick of an inverter's input edge onto its own output. They are
in the schematic as well, larger there since the wiring's load is missing (PH2 at 1.680 V,
PH1B at 1.644 V and PH1 at 1.640 V, `signoff sim signoff/mosh.toml boot --corner ss_cold
--schematic` on 6a77108), so they are not a coupling of the extraction. Every 1.8 V device
with its gate on a phase and a rail on its other side sees them. The row as written, with no
margin over VDD, therefore cannot be met while a phase reaches a bootstrap gate straight from
a CMOS driver, and the figure now stands about 2 mV over that floor at ss_cold.

## Attempts at boot_stress with the 5 V devices

Every figure is from `signoff sim signoff/mosh.toml boot` on the extracted sampler at the
commit named.

| attempt | commit | change | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 2c20e0a | 5 V devices at xoffa and xchg, the boost on the local phase PH1Dx | 1.0716, xdlynp VGS: PH1B at 1.736 V | 1.0504, xdlynp VGS |
| 2 | 10982fb | PH1B's rail and line moved between VDD and VSS | 1.0416, xpassn VDS | 1.0193, xdlynp VDS |
| 3 | 6a77108 | the charger wider, PH1Dx held at VDD, the bottom-plate discharge halved, the off stack's 5 V NMOS doubled | 1.0118, xdlynp VDS | 1.0090, xdlynp VDS |

In attempt 1, PH1B's rail ran between PH1's and PH2's, 25.9 fF from PH1 and 24.6 fF from PH2
in the extraction. PH1B overshot to 1.736 V at 20.014 us, the start of a track, as PH1 rose
beside it (PH2 had fallen 13 ns before), and it dipped to -0.106 V as PH1 fell at the start of
hold. Attempt 2 puts PH1B between VDD and VSS, rails and lines alike, and keeps PH1E between
VSS and PH1, which only falls while PH1E is already low. PH1B then peaks at 1.637 V, its
driver's own kick. The coupling to PH1 is 1.2 fF.

That uncovered the turn-off of the pass PMOS. When GATEx falls, the top plate can only come
down as fast as the charger brings it, and the floating bottom plate rides on it, so the pass
PMOS held VDD plus what was left on the bottom plate across drain and source (1.6874 V at
ss_cold, at the top of the range). Attempt 3 went in four steps, each run at ss_cold:

| commit | change | stress_ratio | at |
|---|---|---|---|
| 36e4ff9 | charger from 3 to 4.5 um (xpass VDS 1.626 V) | 1.0251 | xdlynp VGD |
| c51f779 | PH1Dx held at VDD: the local PMOS and the pull-up at 3 um, xload 1.5 x 2 um | 1.0154 | xdlynp VDS |
| 8caf3e0 | bottom-plate discharge from 1 to 0.5 um | 1.0155 | xdlynp VDS |
| 6a77108 | off stack's 5 V NMOS from 1 to 2 um, charger 6 um, xload 3 x 2 um | 1.0118 | xdlynp VDS |

The third step is for the other corners. When PH2 rises, the bottom plate still holds what Cb
gave the gate in track; PH2 takes it to VSS, the top plate dips with it and pulls GATEx below
VSS through the charger's channel (GATEP 28 mV below VSS on c51f779, xpassp VGS 1.0188 at
ss_hot and 1.0159 at ff_cold). The smaller discharge took those to 1.0122 and 1.0108, and the
wider off stack, which holds GATEx harder, to 1.0103 and 1.0090. The wider stack also pulls
the gate down faster at turn-off, which alone put xpass VDS back to 1.046 VDD at ss_cold, so
the charger grew with it. Together the steps cost some gate drive (vgs_min_ratio at ss_cold
from 0.872 to 0.857) and raised the input kick at ff_cold from 85 to 102 mV.

Tried on a copy of the extracted netlist and not kept (ss_cold): a charger of 7 um (no better
than 6), lvt devices in the local inverter (PH1Dx 1.651 V), and the bottom-plate discharge at
W/L = 0.42/1 um (1.643 V at xkick VDS: its channel charge pulled the bottom plate 23 mV below
VSS at the start of track) or 0.42/3 um (1.683 V).
