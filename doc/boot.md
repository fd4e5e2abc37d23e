# Bootstrapped input switch

Each side of the sampler has a bootstrapped NMOS, Msw (xmswp, xmswn, W/L = 10/0.15 lvt), in
parallel with the transmission gate S1 from INx to the bottom plate BPx. The gate stays and
carries the input alone whenever Msw is off (a clock stopped in track, for example). Msw is
there to keep the on-resistance low and flat at 1.62 V, where the gate's PMOS half fades at
the top of the range.

## How it works

In hold, the boot capacitor Cb (400 fF MIM) is charged to VDD. Its top plate BOOTTx is pulled
to VDD by a PMOS charger whose gate is Msw's gate GATEx (at VSS in hold), and its bottom plate
BOOTBx goes to VSS through an NMOS on PH2. GATEx is held at VSS through two NMOS in series;
the upper one has its gate at VDD, and the node between them is OFFMx.

When PH1 rises, an NMOS pulls PASSGx (the gate of the pass PMOS) down to the bottom plate, so
the pass PMOS puts the top plate onto GATEx, while a second NMOS on PH1 (xink) pulls the
bottom plate up from INx. As GATEx rises, it turns on the NMOS from the bottom plate to INx
and the NMOS that keeps PASSGx on the bottom plate. Cb then stands between INx and GATEx, and
Msw sees a VGS close to VDD Cb/(Cb + C_G) whatever the input. When PH1 falls, PASSGx is
pulled back to VDD and the two-NMOS stack discharges GATEx. In track a PMOS on PH1B (xprep)
holds OFFMx at VDD, so the stack's upper NMOS stands across GATEx - VDD and not more.

Msw opens when PH1 falls, after PH1E, so the sampling instant stays on PH1E. Its channel charge
lands on the floating bottom plate and moves SUMx, not the sample.

| net | in hold | in track |
|---|---|---|
| GATEx | VSS | INx + about 0.9 VDD |
| BOOTTx | VDD | INx + VDD |
| BOOTBx | VSS | INx |
| PASSGx | VDD | INx |
| OFFMx | VSS | VDD |

These five nets and BPx are labelled in the drawn core, so the testbench probes them by name
in the schematic and in the extraction alike.

## Testbench

benches/boot.sp drives the sampler from the clock generator alone, not from mosh_top. The
bootstrap connects only to INx, BPx and the phases, so ideal sources stand in for the OTA
outputs (VCM in track, moving to the sample just taken in hold), the CMFB and VCMI (0.5 V).
There is no common-mode loop to settle, so 35 us of simulated time is enough and a corner takes
about 9 s. Cb is charged by the first hold, and the first track read is at 10 us.

The input goes through 1 kOhm a side, as in every transient bench. Each track phase has one
level (-0.66, 0 and +0.66 V differential, 10 % over the full scale), and the level moves in
the middle of the hold before it, over 1 us. In hold, Msw then has one end of the range on its
input side and the other on BPx, as a fast sine would give it.

| figure | meaning |
|---|---|
| vgs_LEVEL_SIDE | lowest VGS of Msw over the last 2 us of the track at that level (m0p66, 0, p0p66), from the gate to INx (in_p, in_n) and to BPx (bp_p, bp_n), in V |
| vgs_min_ratio | the lowest of these twelve, divided by the corner's VDD (row boot_vgs, at least 0.8) |
| stress_ratio | largest \|VGS\|, \|VGD\| or \|VDS\| of Msw and of every bootstrap transistor on both sides, over three whole periods at +-0.66 V (20 to 35 us, every clock edge included), divided by VDD (row boot_stress, at most 1.0) |
| stress_at | the device and terminal pair that gives stress_ratio |
| stress_quiet_ratio, stress_quiet_at | the same without the first 50 ns after each CLK edge, for the record |
| over_vdd_ns | the longest time that one terminal pair of one device stands 10 mV or more over VDD in those periods, for the record |
| cb_max_v, gate_max_v, bottom_min_v | Cb's voltage, the highest GATEP and the lowest BOOTBP over those periods, for the record |

The device list in the deck follows cells/mosh_sampler.spice, one entry a device with its
drain, gate and source. A device added to the bootstrap must be added to that list too.

## Results

Extracted core (sampler from its drawn layout), clean-clone run of commit 1774174 with
`bash .ci/run`, 2026-12-24, reltol 1e-5, nominal devices.

| corner | VDD | lowest VGS | vgs_min_ratio | stress_ratio | at | stress_quiet_ratio | over_vdd_ns | highest gate | lowest bottom plate |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 1.563 V | 0.868 | 1.231 | xoffan VDS | 1.000 | 3.7 | 2.94 V | -0.007 V |
| ss_cold | 1.62 V | 1.426 V | 0.881 | 1.356 | xoffan VDS | 1.000 | 5.6 | 2.75 V | -0.007 V |
| ss_hot | 1.62 V | 1.409 V | 0.870 | 1.351 | xoffan VDS | 1.000 | 5.0 | 2.76 V | -0.006 V |
| ff_cold | 1.98 V | 1.693 V | 0.855 | 1.143 | xchgp VGS | 1.000 | 3.3 | 3.08 V | -0.008 V |

VGS holds above 0.85 VDD on the extracted core at every corner, against 0.92 VDD on the
schematic: the extracted wiring at GATEx (9.4 fF) adds to the fixed part of the gate's load.
It is a little lower at the top of the range, since that fixed load shares Cb's charge in
proportion to the input.

## Voltage across the devices

The row boot_stress is not met. One effect is left, at the end of each track. When PH1 falls,
the lower NMOS of the off stack pulls OFFMx to VSS while GATEx still stands near INx + 0.9 VDD.
The upper NMOS (xoffa), whose gate is at VDD, conducts only once its source is below VDD - Vth,
so it holds GATEx - (VDD - Vth) or more across drain and source until GATEx has fallen below
2 VDD - Vth. That is the largest figure at three corners, and it lasts about 2 ns at each
turn-off (over_vdd_ns counts three). At ff_cold the largest is the charger PMOS's
gate-source voltage at the same edge, as GATEx falls faster than the top plate. The classic arrangement has the same transient. Every
steady state stays within VDD (stress_quiet_ratio, which leaves out 50 ns after each edge, is
1.000 at every corner).

Three attempts were recorded, each on the bench above at ss_cold.

| attempt | change | stress_ratio | stress_quiet_ratio | lowest bottom plate |
|---|---|---|---|---|
| first circuit | the off stack's middle node floats in track | 1.423 (schematic) | 1.081: xoffa holds INx + Vth all through the track | -0.42 V |
| 1 | a PMOS from VDD to OFFMx on PH1B holds it at VDD in track | 1.44 (schematic, scratch copy) | 1.000 | -0.42 V |
| 2 | as 1, with the stack's lower NMOS at W/L = 0.42/1 to slow the turn-off | 1.36 (schematic, scratch copy) | 1.000 | -0.42 V |
| 3 (built) | as 1, and xink, an NMOS on PH1 from INx to the bottom plate, which keeps the plate from floating below VSS as the boost starts | 1.425 (schematic, xprep at W = 0.42 um), 1.356 (extracted core) | 1.000 | -0.023 V (schematic), -0.007 V (extracted) |

Attempt 3 removed the steady overstress and the bottom plate's dip below VSS (which
forward-biased its junctions and put VDD + 0.4 V across the PASSGx pull-up). The turn-off
transient is a matter of topology, not of sizes: GATEx has to leave its boosted level by
another path before the stack conducts, for example through the boot capacitor with its bottom
plate pulled to VSS once the input side is open. That is a change of circuit that was not
made here, so the row stays on the pending list with its best figure.
