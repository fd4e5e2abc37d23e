# The drawn sampling core

The sampling network, cell mosh_sampler, is drawn by a short klayout.db script,
layout/mosh_sampler.py, with a handful of drawing functions for this core's own devices and
wires. `make layout` writes build/gds/mosh_sampler.gds (never committed) and
`make layout-png` draws doc/plots/mosh_sampler_layout.png from it with layout/plot_layout.py.
Every transistor row of signoff/mosh.toml simulates this core's extraction (parasitics "c",
capacitance only). The OTA, CMFB, bias and clock generator stay schematic with wire loads.

![layout](plots/mosh_sampler_layout.png)

## Floorplan

The core is 114.65 x 89.12 um, 10218 um2 (printed by `make layout` on 16e5f2d; 112.85 x
82.52 um before the bootstrap's 5 V devices and the two-step S2, and 104.92 x 82.52 um before
the bootstrapped switch). Coordinates below are in um, with the origin at the lower-left capm
corner of the array, so the cell spans x = -4.00 to 110.65 and y = -24.60 to 64.52.

The P half is drawn above the array and the N half is its mirror image about the array's
horizontal axis (y = 19.96). ABBA over BAAB maps every A unit onto a B unit under that
mirror, so both sides see the same wiring, and both summing-node exits and both S3 end up
on the left edge, where the OTA will sit. Where two wires of the halves would fall on one
another under the mirror (the bottom-plate risers under the array, the corner link of the top
plates, the output lines), the N half takes its own x.

- Cs: eight 19.22 um MIM units (cap_mim_m3_1, 750 fF each with its perimeter) in two rows of
  four at a 20.70 um pitch, x = 0 to 81.32, y = 0 to 39.92. Each side's four units share the
  array's centroid, so a linear gradient of oxide thickness moves both sides alike. Units on
  different bottom plates stand 1.48 um apart (capm.2b with capm.3).
- Bottom plates (BPx, met3) leave the array on a met3 tab at the unit's outer edge and are
  joined on a met2 strap just outside the tabs; the lower-row units of a side reach it on a
  met2 riser under the array.
- Top plates (SUMx): met4 is drawn only as the strap that each unit's row of via3 needs, a
  0.6 um bar along one inner edge of the unit. The two lower units of a side are joined by
  their bar across the gap between them, one lower unit reaches its diagonal neighbour
  through the corner between them (columns 2 and 3 for P, 0 and 1 for N), and the two upper
  units are joined by a met4 strap in the band between the tabs and the dummy (y = 41.37 to
  41.87 for P). No SUMx wire crosses a plate of the other side. The strap rises on met5 over
  the dummy to S3 at the left end of the switch row.
- Dummies: a 1 um capm strip outside each row of tabs and one down each side of the array,
  four separate rectangles 0.84 um or more apart so that Magic does not merge them into one
  non-rectangular MIM (capm.7). Both plates of each strip are tied to VSS, so LVS drops them.
  The outer strips reach the VSS rail on met2 at their left end; the side strips join them on
  met3.
- Switch row (P half: diffusion tops at y = 48.62, lower met1 bus at y = 44.72 to 45.12), left
  to right: S3 at x = 0, S2 (nfet at 5.5, pfet at 11.0), S1 (pfet 16.0 to 28.0, nfet 31.5 to
  36.5), Msw (39.5 to 43.1), the bootstrap devices (45.7 to 82.2) and S4 (92.0; the nfet in
  the P half, the pfet in the N half). The upper met1 bus carries VCMI over S3, OUTx over S2
  and S4 and INx over S1, Msw and the bootstrap; the lower one carries SUMx from S3 to the
  left edge, BPx under S2, S1 and Msw, and the other output from S4 to its line.
- Bootstrap: the fourteen small devices of a side sit on eight diffusions (0.9 um source and
  drain regions), left to right: xin and xink; xbot, xkick and xpg; xprep, xoffb and xdlyn;
  the 5 V xoffa and xchg under one HVI; xpup and xdlyp; xpass. Their internal nets GATEx,
  PASSGx, BOOTTx, BOOTBx and PH1Dx run on five met2 tracks below the row (y = 44.42 to 46.62
  for P), each terminal falling to its track on met1; supply and clock terminals rise to their
  rails on met2. xload, the gate load on PH1Dx, lies under the tracks below xprep, xoffb and
  xdlyn, its source and drain joined on li and taken up to their VSS region. The charger and
  the pass PMOS each have an n-well on BOOTTx with its own n tap, the charger's 2 um from the
  1.8 V wells. The off stack's middle node OFFMx joins its devices on a short met1 bus above
  the row, beside the input bus. Cb (14 x 14 um) stands in the column right of the array (x = 85.28 to 99.28,
  y = 30.12 to 44.12 for P) with met4 only as the via3 strap along its upper edge; its bottom
  plate rises to the BOOTBx track on met3 and its top plate to the BOOTTx track on met4.
- Rails: met3, 0.6 um wide at a 1.1 um pitch above the P row (y = 51.82 to 64.52) and below
  the N row, from the left edge to the right edge. From the row outward: VCMI, VDD, PH1B,
  VSS, PH1E, PH1, OUTx, BPx, FLIP, FLIPB, PH2B, PH2. PH1B lies between VDD and VSS, since its
  gates in the bootstrap have a rail on their other side; beside PH1 or PH2 it was kicked
  past the supply at their edges. VCMI lies at the inner edge beside VDD, away from PH1E, and
  PH1E lies between VSS and PH1, which falls only while PH1E is already low.
- Lines: met2 lines down the right edge (x = 100.30 to 108.40, the same order) join the two
  halves' rails; the last two carry each S4's far terminal to the other half's output rail.
  The ring of rails is open on the left.
- Taps: every device has its body tap bar 1.95 um above its diffusion, so no point of a
  device lies more than 5 um from its tap, well inside the kit's latch-up distance.

The S3 gates reach their PH1E rail through met4 (a met3 island with via2 at one end and via3
at the other, then met4 up to the rail). While met3 is etched, each S3 gate then carries only
its own strap, not the two 113 um PH1E rails. The via2 and via3 of the island are kept apart
because Magic's antennacheck follows a stacked pair straight through and would count the
whole net at met2.

## Pins

Every port is labelled on metal in the top cell, at the cell's boundary. The outputs, the
summing nodes, VCMI, the clocks and the supplies leave on the left edge, the side that faces
the OTA. The rails also reach the right edge, and the N half's rails repeat the P half's at
mirrored heights (from VCMI at y = -12.20 down to PH2 at -24.30).

| Port | Layer | Edge | Position (x, y) |
|---|---|---|---|
| SUMP | met1, 0.4 um | left | (-4.00, 44.92) |
| SUMN | met1, 0.4 um | left | (-4.00, -5.00) |
| OUTP | met3, 0.6 um | left | (-4.00, 58.72) |
| OUTN | met3, 0.6 um | left | (-4.00, -18.80) |
| VCMI | met3, 0.6 um | left | (-4.00, 52.12) |
| VDD | met3, 0.6 um | left | (-4.00, 53.22) |
| PH1B | met3, 0.6 um | left | (-4.00, 54.32) |
| VSS | met3, 0.6 um | left | (-4.00, 55.42) |
| PH1E | met3, 0.6 um | left | (-4.00, 56.52) |
| PH1 | met3, 0.6 um | left | (-4.00, 57.62) |
| PH2B | met3, 0.6 um | left | (-4.00, 63.12) |
| PH2 | met3, 0.6 um | left | (-4.00, 64.22) |
| INP | met2, 0.4 um | top | (22.00, 64.52) |
| INN | met2, 0.4 um | bottom | (22.00, -24.60) |

The internal nets BPP, BPN (met1), GATEP, GATEN, BOOTTP, BOOTTN, BOOTBP, BOOTBN, PASSGP and
PASSGN (met2) are labelled too, so benches can probe them in the extraction, where Magic
writes them in lower case (bpp, gatep).

## Checks

The figures in this document come from runs on 2026-12-24 on main at b3f895c with the
drawing described here before its last two devices a side (the off stack's precharge PMOS
and the PH1 kick onto Cb's bottom plate, commit e23b42c) were added; the check results below
were run again on that drawing (`signoff run signoff/core.toml --only drc,lvs` and `make
antenna`, same results) and in the clean-clone run named in the README's Results.

| Check | Command | Result |
|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | `signoff run signoff/core.toml --only drc,lvs,pex,faults` | zero errors |
| LVS in netgen | same run | circuits match uniquely |
| Extraction | same run, and `signoff extract signoff/core.toml mosh_sampler` | written |
| Planted layout fault layout_s1p_fingers (S1's PMOS drawn with 10 fingers instead of 12) | same run | fails lvs, as it must |
| Antenna, Magic's antennacheck after `extract all` | `make antenna` | 92 devices extracted (88 before the last four), every transistor gate checked, 0 violations |

The drawing before this one gave one antenna violation at the N-side S3 gate, an effective
ratio of 2379 against 400 on met3. `make antenna` (layout/antenna.py) runs Magic on every
drawn cell named in DRAWN, and fails on a violation, on a missing GDS, and on Magic output
without its summary or without an extracted device.

The faults that patch the drawing were each applied to a scratch copy of the tree with
`patch -p1` and checked there. s1p_one_finger, summing_switch_last, summing_switch_late and
boot_plate_on_vss pass DRC, LVS and the antenna check, as they must, since each changes the
schematic and the drawing alike.

## Capacitance at SUMx, BPx and the bootstrap

From `signoff extract signoff/core.toml mosh_sampler` (b3f895c), and from the extraction that
the whole run of 16e5f2d simulated (build/signoff/mosh/netlists/mosh_sampler.spice), each
read by `python3 layout/core_caps.py` (extracted layout, typical MIM values for the units).

| Per side (P and N read the same) | b3f895c | 16e5f2d |
|---|---|---|
| MIM units (4 x 19.22 um) | 3005.9 fF | 3005.9 fF |
| plate-to-plate wiring in parallel with them | 127.7 fF | 13.5 fF |
| Cs | 3133.7 fF | 3019.5 fF |
| wiring at SUMx besides Cs | 52.9 fF | 17.4 fF |
| of which to the other SUMx | 40.0 fF | 1.5 fF |
| of which to VSS | 11.4 fF | 13.1 fF |
| wiring at BPx besides Cs | 76.6 fF | 100.4 fF |
| of which to VSS / the other BPx / INx | 44.5 / 24.0 / 3.5 fF | 46.3 / 24.0 / 4.8 fF |
| of which to its own OUTx / FLIP / FLIPB | | 8.5 / 7.6-7.7 / 1.2 fF |
| C_same, SUMx to its own OUTx | none extracted | 0.013 fF |
| C_cross, SUMx to the other OUTx | none extracted | none extracted |
| gain term -(C_same - C_cross)/Cs | 0 | -0.0004 % |
| C_xbp, SUMx to the other BPx (sampled like Cs, no gain term) | 1.398 fF | 2.590 fF |
| PH1E to VCMI | 28.4 fF | 0.86 fF |
| Cb (14 x 14 um) | | 401.2 fF |
| wiring at GATEx / BOOTTx / BOOTBx / PASSGx | | 13.5 / 17.9-18.2 / 18.3-18.4 / 7.6 fF |

Magic puts capm on its own plane, so met4 over capm over met3 is extracted at 84 aF/um2
although capm, tied to met4, ends the field in silicon. With met4 over the whole top plate
that added 31.3 fF a unit. The via3 straps leave about 0.9 fF a unit of that error
(0.6 x 18.5 um of met4 at 84 aF/um2); the rest of the 13.5 fF comes from each side's
top-plate wiring over its own bottom-plate wiring, which is real and in parallel with Cs. Cs
now reads 3019.5 fF against 3005.9 fF of MIM.

SUMP and SUMN now couple by 1.5 fF, against 40.0 fF when each side's met5 strap crossed the
other side's plates. Each SUMx sees 0.013 fF of its own output, which is -0.0004 % of gain,
and none of the other output. The 2.6 fF to the other side's bottom plate
is no gain term: that plate is on the other input in track and on the other output in hold,
so the charge it holds cancels in the held output and only lowers beta. Three rails lie
between VCMI and PH1E, and their coupling reads 0.86 fF (extraction of 8caf3e0) against 28.4 fF when
they were neighbours, so the sampling edge puts about 1.4 fC instead of 51 fC into VCMI.

The 9.4 fF of wiring at GATEx adds to the gate load that sets Cb. The schematic's sizing of
Cb assumes about 8 fF of fixed load C_par, devices included, so the bootstrap's margin is to
be read on the extraction, from the bench that prints VGS against Vin.

## Beta after extraction

Loop bench at tt (`signoff sim signoff/mosh.toml loop --corner tt`), which prints beta =
|T|/|A| at 10 Hz and the gain term 100/|T|:

| Sampler | beta | OTA DC gain | gain term 1/(A beta) |
|---|---|---|---|
| schematic, with its former Cw_ wire estimates (recorded before) | 0.9344 | 75.80 dB | 0.01736 % |
| extracted drawing of b3f895c (recorded before) | 0.9111 | 75.78 dB | 0.01783 % |
| extracted drawing now, with the bootstrapped switch | 0.9284 | 75.78 dB | 0.01751 % |

Beta counts everything at the OTA's inputs besides Cs: the extracted wiring above, the OTA's
input devices and the 5 fF wire estimate kept on the OTA's side (Cw_INP, Cw_INN in
cells/mosh_ota.spice).
