# Plate drivers

sar_plate_drivers switches the nine bottom-plate groups of one CDAC between vref and vss. Each group has a kit inverter on vref whose NMOS pulls the plate down and a pfet_01v8_lvt on the same input that pulls it back up to vref. The converter uses one block a side. It is drawn (layout/sar_plate_drivers.py), and signoff/sar_plate_drivers.toml judges its settling row on the netlist extracted from that layout. Each figure below says whether it comes from the schematic (cells/sar_plate_drivers.sp) or the extracted layout, and names the run that made it.

| Port | Direction | Description |
|---|---|---|
| vss | supply | ground, also the substrate tie of the kit row |
| vref | supply | 0.7 V reference, the inverters' VPWR and VPB and the pull-up sources and well |
| d8 to d0 | input | vdd-level logic from kit buffers, high pulls the plate to vss |
| b8 to b0 | output | bottom plates of the groups of 256, 128, ..., 1 units |

## Design

While dk is low the plate sits at vref and while dk is high it sits at vss. In a conversion a plate only ever moves down, one group per cycle, and all plates return to vref in track.

The kit inverter alone cannot return a plate to vref. Its pfet_01v8_hvt at a 0.7 V rail passes 3.5 nA at a 0.1 V drop (sky130_fd_sc_hd__inv_1, ss, 0 C), against 2.2 uA for a 1/0.35 um pfet_01v8_lvt at the same bias. We therefore keep the kit inverter for its NMOS and add the lvt PMOS in parallel with its own. With dk at vdd the pull-up's gate sits up to 1.25 V above its source, so it is hard off while the NMOS holds the plate.

| Device | Size | Reason |
|---|---|---|
| xdn8 | sky130_fd_sc_hd__inv_4 (NMOS 4 x 0.65/0.15) | four times inv_1 for the 2.4 pF plate of 256 units |
| xdn7 | sky130_fd_sc_hd__inv_2 | 128 units |
| xdn6 to xdn0 | sky130_fd_sc_hd__inv_1 | the smallest kit inverter is already faster than 64 units and below need |
| xup8 | pfet_01v8_lvt 16/0.35, eight 2 um fingers | width halves with the group, so every plate returns with about the same time constant |
| xup7, xup6, xup5 | 8/0.35, 4/0.35, 2/0.35, in 2 um fingers | as xup8 |
| xup4 to xup0 | 1/0.35 | 1 um floor, faster than the scaling asks |

The pull-ups use the shortest length the kit allows for pfet_01v8_lvt. The layout draws 32 units and up as 2 um fingers, which LVS merges back into the schematic's single devices.

## Layout

![Plate drivers layout](plate_drivers_layout.png)

The block is one row of kit cells read from the kit's own GDS, with the lvt pull-ups in a second row above it on the same n-well. From left to right the columns are b8 to b0, each holding its inverter and, directly above, its pull-up.

- The kit row runs vss at the bottom and vref at the top. Tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1) at both ends and after b7 tie the substrate to vss and the n-well to vref, and kit fill cells close the gaps where a pull-up is wider than its inverter.
- The pull-ups face the row with their gates and put their sources on a vref rail at the top, which also carries an n-tap along the whole well. Met1 straps over the three tap cells join this rail to the row's vref rail.
- Each input dk enters on met2 at the lower edge, lands on the inverter's input and runs on to the pull-up gates. Each output bk leaves the inverter on met2, picks up the pull-up drains and ends at the upper edge, the side that faces the array.

The cell measures 27.98 um by 7.37 um, 206.2 um2 against a budget of 800 um2. `signoff run signoff/sar_plate_drivers.toml -j 2` finds no DRC violation in KLayout's deck or Magic's, and LVS matches 35 devices and 20 ports. The extraction adds 52.8 fF of wiring in all. The largest plate load is 4.6 fF on b8, which is negligible next to its 2.4 pF.

## Testbench

benches/plate_settling.sp holds the block, kit cells and kit devices only.

- Each dk comes from a sky130_fd_sc_hd__buf_2 on vdd, driven from a 50 Ohm source with 1 ns edges. vref comes from a 0.7 V source through 10 Ohm with a 20 pF MIM on the vref node.
- Each group is the kit's 2 um cap_mim_m3_1 unit repeated with m (256 down to 1), from bk to one common top plate, and the terminating unit joins the top plate to vref. One MIM of the group's whole area would count the kit's 0.15 um edge growth only once and come out 12 % light for b8.
- Each plate carries a square MIM to vss of 4 % of its group, for the met3 bottom plate over the substrate.
- The top plate is held at vcm through an nfet_01v8 for the first 100 ns and then floats, as in a conversion.

Groups switch one at a time, as they do in a conversion, b8 first. Each goes down 200 ns into its 800 ns slot and returns to vref 400 ns later. The settling time of an edge runs from the 50 % point of the buffer output to the last time the plate lies outside its band around its mean from 350 to 390 ns after the source edge. The band of group k is a quarter LSB at the top plate divided by the group's share of the 512 units, 0.342 mV x 512 / n_k, which is 0.68 mV for b8 and 175 mV for b0. settle_ns is the worst of the 18 edges and is held to 126 ns, the 156 ns half period less the comparator's 30 ns.

A moving plate steps the top plate by up to 0.35 V and so pushes charge into every other plate, which its own driver must restore. The bench therefore also prints top_settle_ns, the time until the top plate itself stays within a quarter LSB, which covers those kicks and the recovery of vref.

## Results

| Corner | settle_ns, extracted | settle_ns, schematic | top_settle_ns, extracted | worst edge |
|---|---|---|---|---|
| tt | 23.1 | 22.1 | 16.2 | b7 back to vref |
| slow | 50.0 | 51.3 | 34.7 | b7 back to vref |
| fast | 13.0 | 12.2 | 9.3 | b7 back to vref |

The extracted column comes from `signoff run signoff/sar_plate_drivers.toml -j 2` and the schematic column from `signoff sim signoff/sar_plate_drivers.toml plate_settling --corner tt,slow,fast --schematic -j 2`. The two differ by at most 1.3 ns at any corner.

Per edge, in ns, extracted (`signoff sim signoff/sar_plate_drivers.toml plate_settling --corner tt,slow,fast -j 2`):

| Group | Units | Band, mV | Down tt | Down slow | Down fast | Up tt | Up slow | Up fast |
|---|---|---|---|---|---|---|---|---|
| b8 | 256 | 0.68 | 13.5 | 28.1 | 8.0 | 21.9 | 45.7 | 12.6 |
| b7 | 128 | 1.37 | 9.1 | 17.9 | 5.9 | 23.1 | 50.0 | 13.0 |
| b6 | 64 | 2.74 | 6.7 | 12.3 | 4.5 | 22.3 | 49.4 | 12.4 |
| b5 | 32 | 5.48 | 3.1 | 5.8 | 2.1 | 20.8 | 46.9 | 11.1 |
| b4 | 16 | 11.0 | 1.4 | 2.6 | 0.9 | 18.6 | 44.2 | 9.2 |
| b3 | 8 | 21.9 | 0.5 | 0.9 | 0.4 | 8.5 | 20.5 | 4.2 |
| b2 | 4 | 43.8 | 0.2 | 0.4 | 0.2 | 3.8 | 9.5 | 1.9 |
| b1 | 2 | 87.7 | 0.1 | 0.2 | 0.1 | 1.8 | 4.3 | 0.9 |
| b0 | 1 | 175 | 0.1 | 0.1 | 0.05 | 0.8 | 2.1 | 0.4 |

The return to vref sets the figure at every corner, through the lvt pull-ups at 0.7 V of gate drive. The slowest down edge is that of b8, 28.1 ns at slow. Cutting the largest time step from 0.1 to 0.03 ns and reltol from 1e-5 to 1e-6 moved the extracted figure at slow by 0.02 ns (ngspice run by hand on the deck that signoff wrote, in a scratch folder).
