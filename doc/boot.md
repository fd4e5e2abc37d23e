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
the pass PMOS puts the top plate onto GATEx. As GATEx rises, it turns on the NMOS from the
bottom plate to INx and the NMOS that keeps PASSGx on the bottom plate. Cb then stands between
INx and GATEx, and Msw sees a VGS close to VDD Cb/(Cb + C_G) whatever the input. When PH1
falls, PASSGx is pulled back to VDD and the two-NMOS stack discharges GATEx.

| net | in hold | in track |
|---|---|---|
| GATEx | VSS | INx + about 0.94 VDD |
| BOOTTx | VDD | INx + VDD |
| BOOTBx | VSS | INx |
| PASSGx | VDD | INx |
| OFFMx | VSS | VDD less a threshold, creeping up |

These five nets and BPx are labelled in the drawn core, so the testbench probes them by name
in the schematic and in the extraction alike.

## Testbench

benches/boot.sp drives the sampler from the clock generator alone, not from mosh_top. The
bootstrap connects only to INx, BPx and the phases, so ideal sources stand in for the OTA
outputs (VCM in track, moving to the sample just taken in hold), the CMFB and VCMI (0.477 V).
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
| cb_max_v, gate_max_v, bottom_min_v | Cb's voltage, the highest GATEP and the lowest BOOTBP over those periods, for the record |

The device list in the deck follows cells/mosh_sampler.spice, one entry a device with its
drain, gate and source. A device added to the bootstrap must be added to that list too.

## Results

Schematic of the sampler and the clock generator, ngspice through `signoff sim --schematic`,
reltol 1e-5, nominal devices.

| corner | VDD | lowest VGS | vgs_min_ratio | stress_ratio | at | stress_quiet_ratio | highest gate | lowest bottom plate |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 1.686 V | 0.937 | 1.315 | xoffan VDS | 1.000 | 3.09 V | -0.44 V |
| ss_cold | 1.62 V | 1.532 V | 0.945 | 1.423 | xoffan VDS | 1.081 | 2.87 V | -0.42 V |
| ss_hot | 1.62 V | 1.513 V | 0.934 | 1.434 | xoffap VDS | 1.000 | 2.91 V | -0.39 V |
| ff_cold | 1.98 V | 1.837 V | 0.928 | 1.243 | xpupn VDS | 1.000 | 3.25 V | -0.50 V |

VGS holds above 0.92 VDD everywhere, a little lower at the top of the range (the fixed
parasitic on GATEx shares Cb's charge in proportion to the input), and the same on the input
side as on the BPx side once the bottom plate has settled.

The voltages across devices do not hold VDD. Three effects are seen.

- When PH1 falls, the lower NMOS of the off stack pulls OFFMx to VSS before GATEx has come down
  from INx + VDD, so the upper NMOS (xoffa) sees about INx + VDD across drain and source for a
  few hundred ps (2.31 V at ss_cold, 1.42 VDD). This is the largest figure at three corners.
- When PH1 rises, the top plate charges GATEx while the bottom plate floats, so BOOTBx and
  PASSGx go about 0.4 V below VSS until the bottom plate reaches INx. The pull-up PMOS of
  PASSGx (xpup) then has VDD + 0.4 V across it, and the bottom plate's junctions are forward
  biased for that time. This is the largest figure at ff_cold.
- In track at ss_cold, OFFMx sits only a threshold below VDD, so xoffa holds INx plus that
  threshold across it all through the track: 1.75 V against 1.62 V at +0.66 V. This is not an
  edge, and it is the only steady figure over VDD.

The third one goes away with a PMOS from VDD to OFFMx on PH1B (W/L = 0.42/0.15), which holds
OFFMx at VDD in track. In a scratch copy of the sampler, stress_quiet_ratio at ss_cold fell
from 1.081 to 1.000 and vgs_min_ratio moved from 0.945 to 0.947, while stress_ratio went from
1.42 to 1.44. Making the lower NMOS of the stack slower as well (W/L = 0.42/1) brought
stress_ratio at ss_cold down to 1.36 only. The two edge effects come from the topology, because
the off stack and the floating bottom plate both start from the full boosted voltage. Sizes
alone will not bring them under VDD. The edges themselves have to be reordered, so that GATEx
leaves its boosted level before the stack's lower device conducts and the bottom plate stays
on VSS until the device to INx conducts.
