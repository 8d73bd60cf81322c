# Capacitor array

sar_cdac is the binary array of one side. Its top plate is the sampling node and the comparator input, and each group's bottom plates are switched from vref to vss by the plate drivers (monotonic switching). The converter uses the same cell on both sides. The schematic (cells/sar_cdac.sp) is typed out by cells/gen_cdac.py, with every unit its own cap_mim_m3_1 of 2 um x 2 um so that each draws its own mismatch. The layout is drawn by layout/sar_cdac.py, and signoff/sar_cdac.toml judges the array's own top-plate parasitics on its extracted netlist.

| Port | Description |
|---|---|
| top | top plates of every unit (capm, met4), the sampling node |
| b8 to b0 | bottom plates of the groups of 256, 128, 64, 32, 16, 8, 4, 2 and 1 units (met3 plates, met1 buses) |
| vref | bottom plate of the terminating unit, and the dummy ring |

The array holds 512 units: 511 in the nine switched groups and the terminating unit.

## Layout

![Array layout](cdac_layout.png)

The units sit in quads of two by two that share one met3 bottom plate. Units on one plate may sit at the 0.84 um capm spacing, while a capm must keep 1.34 um from any met3 of another net, so the quads are 1.5 um apart. The quads form a grid of 12 columns by 11 rows at a pitch of 6.34 um. Every group is common-centroid about the array's centre:

- Quads come in pairs that are point-symmetric about the centre.
- b0 and the terminating unit take the two quads at the centre, and b1 and b2 the four around them, each unit in the slot nearest the centre. These quads keep their plate under their own units only, and their other slots stay empty (doc/failures/cdac-layout-dummies-beside-small-groups.md).
- The other 63 pairs are dealt out by radius in a ruler sequence (every second pair to b8, every fourth to b7, and so on down to one pair of b3), so every group spreads evenly from the centre to the edge. Within a radius the pairs are taken anticlockwise from straight below the centre (doc/failures/cdac-layout-uneven-group-wiring.md).

A ring of dummy units surrounds the quads at the same 1.5 um spacing and follows the units' own columns and rows, so every unit at the edge of the grid faces a capm as it would inside. The ring's plates and top plates are joined and tied to vref, so the dummies are shorted and LVS drops them.

Every unit carries 16 via3 and a met4 patch over its capm. Straps along each unit row join the patches, and met4 spines in the eleven gaps between quad columns join the rows. The top plate stays on met4 over the array and leaves through the middle spine to the pin at the upper edge.

Each quad drops one via2 from its plate in its inner gap onto its own net's met2 track. The tracks run under the quad columns, beneath the plates, and the plates shield them from the top plate. They end on one met1 bus a net under the lower ring, whose vref plate shields the buses in turn. No track runs under the gaps between quad columns, where the spines are. The buses span the whole width and are labelled at their left ends.

The cell measures 81.86 um by 78.10 um (6393 um2) against the plan's 85 um by 85 um. `signoff run signoff/sar_cdac.toml` finds no DRC violation in KLayout's deck or Magic's, and LVS matches. The extracted netlist holds 608 cap_mim_m3_1 devices: the 512 units, each still its own device, and 96 dummies with both plates on vref.

## Extracted wiring

Magic's extraction adds 0.68 fF a unit between the top plate and the unit's own bottom plate in the full quads, because its coefficients count the met4 over each plate through the capm. That wiring scales every group alike and raises the array from 4.73 pF (schematic) to 5.08 pF at tt. What matters for linearity is how evenly it is shared. The couplings from `signoff extract signoff/sar_cdac.toml sar_cdac` are 0.682 to 0.688 fF a unit for b8 to b4, 0.703 for b3, 0.721 for b2, 0.640 for b1 and 0.708 for b0.

| Figure | Schematic | tt | slow | fast | Budget |
|---|---|---|---|---|---|
| Array's own top-plate parasitics, cdac_top_plate.cp_pct (%) | 0 | 0.69 | 0.57 | 0.83 | 1 |
| Array, cdac_top_plate.array_pf (pF) | 4.73 | 5.08 | 6.11 | 4.20 | |

cp_pct counts everything that the top plate sees besides its own bottom plates, the ring and the terminating unit's wiring to vref included, against the 511 switched units scaled to 512. The figures come from `signoff run signoff/sar_cdac.toml` (extracted) and `signoff sim signoff/sar_cdac.toml cdac_top_plate --corner tt --schematic`.

## Planted fault

tests/faults/cdac_layout_b1_unit_on_b2.patch puts the second unit of b1 into b2's quad list, so its plate and via land on b2's track. LVS of the drawn array catches it (b1 has 4 um2 of capm against 8 um2, b2 20 um2 against 16 um2).
