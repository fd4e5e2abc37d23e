# The drawn sampling core

The sampling network, cell mosh_sampler, is drawn by a short klayout.db script,
layout/mosh_sampler.py, with a handful of drawing functions for this core's own devices and
wires. `make layout` writes build/gds/mosh_sampler.gds (never committed);
`make layout-png` draws doc/plots/mosh_sampler_layout.png from it with layout/plot_layout.py.
Every transistor row of signoff/mosh.toml simulates this core's extraction (parasitics "c",
capacitance only); the OTA, CMFB, bias and clock generator stay schematic with wire loads.

![layout](plots/mosh_sampler_layout.png)

## Floorplan

- Outline 104.92 x 82.52 um, 8658 um2 (printed by `make layout`), inside the 130 x 100 um
  that the core may take.
- Cs: eight 19.22 um MIM units (cap_mim_m3_1, 750 fF each with its perimeter) in two rows of
  four, P and N in ABBA over BAAB order, so that each side's four units share the array's
  centroid and a linear gradient of oxide thickness in x or y moves both sides alike.
  Units on different bottom plates stand 1.48 um apart (capm.2b with capm.3).
- Dummies: four separate narrow capm strips round the array, 0.84 um or more apart so that
  Magic does not merge them into one non-rectangular MIM (capm.7), each with both plates
  tied to VSS so that LVS drops it.
- Top plates (c0, met4 through via3) are the summing nodes SUMx, joined on met5; bottom
  plates (met3) are BPx, joined on met2. Each unit's bottom plate leaves the array on a met3
  tab at its outer edge.
- Switches: P side's S4, S2, S1 and S3 in a row above the array, N side's below; the N half is
  the P half turned 180 degrees about the array's centre, which maps each A unit onto a B unit,
  so both sides see the same wiring. S3 sits over the SUMx exit, so the summing-node wire from
  the plates to S3 is one short met5 riser, the same on both sides.
- Each switch has its body tap bar beside its diffusion, about 2 um above the
  diffusion's top edge, so no point of a switch lies more than 5 um from its tap, well inside
  the kit's latch-up distance.
- Supplies, VCMI, OUTx and the five phases run on met3 rails above the P switches and below the
  N switches, joined by met2 lines down the core's sides; every port is labelled on metal in
  the top cell.

## Checks (signoff/core.toml)

`signoff run signoff/core.toml` runs Magic's full DRC and the kit's KLayout deck (both zero
errors), LVS in netgen (match), the extraction, and one row on the core alone: S1's mean
on-resistance from benches/ron.sp on the extracted sampler (core_s1_ron_mean). The figures of
the last whole run are in the README's table of results. The planted layout fault
layout_s1p_fingers (tests/cases/faults/layout_s1p_fingers.patch: S1's PMOS drawn with 10
fingers instead of 12) fails lvs there.

## Capacitance at SUMx and BPx

From `signoff extract signoff/core.toml mosh_sampler`, then `python3 layout/core_caps.py`
(extracted layout, typical MIM values for the units):

| Per side | P | N |
|---|---|---|
| MIM units (4 x 19.22 um) | 3005.9 fF | 3005.9 fF |
| plate-to-plate wiring in parallel with them | 127.7 fF | 127.7 fF |
| Cs | 3133.7 fF | 3133.7 fF |
| wiring at SUMx besides Cs | 52.9 fF | 52.9 fF |
| of which to the other SUMx | 40.0 fF | 40.0 fF |
| of which to VSS | 11.4 fF | 11.4 fF |
| wiring at BPx besides Cs | 76.6 fF | 76.6 fF |
| of which to VSS / the other BPx / INx | 44.5 / 24.0 / 3.5 fF | 44.5 / 24.0 / 3.5 fF |
| C_same, SUMx to its own OUTx | none extracted | none extracted |
| C_cross, SUMx to the other OUTx | none extracted | none extracted |
| gain term -(C_same - C_cross)/Cs | 0 | 0 |
| C_xbp, SUMx to the other BPx (sampled like Cs, no gain term) | 1.398 fF | 1.398 fF |

The 40 fF from SUMP to SUMN comes from each side's met5 strap and risers crossing the other
side's met4 top plates. It is symmetric and differential only: it adds about 2 x 40 fF to the
capacitance that each SUMx sees against the other in hold, which lowers beta by about 2 %
(below) and so raises the 1/(A beta) gain term from 0.0174 % to 0.0178 %. It is left as drawn;
routes that keep each strap over its own side's plates were not tried.

SUMx sees no wire of either output (the extraction lists no coupling from SUMx to OUTP or
OUTN) and next to none of the phase rails (the largest is 0.03 fF, to PH1E), so the direct
SUMx-to-OUTx gain term of the design review's RV-8 is zero on this drawing. The 1.4 fF from
each SUMx to the other side's bottom plate, where the two sides' wires meet in the common-
centroid array, is not such a term: that plate is on the other input in track and on the
other output in hold, so the charge it holds is sampled with the input, with the other sign,
and cancels in the held output; it only lowers beta. The dc bench agrees: its fitted gain
error at tt, 0.0175 %, is the 1/(A beta) term alone.

## Beta before and after extraction

Loop bench at tt (`signoff sim signoff/mosh.toml loop --corner tt`, with `--schematic` for
the schematic sampler), which prints beta = |T|/|A| at 10 Hz and the gain term 100/|T|:

| Sampler | beta | OTA DC gain | gain term 1/(A beta) |
|---|---|---|---|
| schematic (with its former Cw_ wire estimates) | 0.9344 | 75.80 dB | 0.01736 % |
| extracted layout | 0.9111 | 75.78 dB | 0.01783 % |

Beta counts everything at the OTA's inputs besides Cs: the extracted wiring above, the OTA's
input devices and the 5 fF wire estimate kept on the OTA's side (Cw_INP, Cw_INN in
cells/mosh_ota.spice).
