# Reference decoupling

sar_vref_decap holds the on-chip decoupling of the 0.7 V DAC reference. It is two layers of MIM capacitor stacked on the same nine squares: nine cap_mim_m3_1 (met3 to capm) under nine cap_mim_m3_2 (met4 to cap2m). vref is the middle plate, capm joined to met4, and vss is the two outer plates, met3 below and met5 above. The block holds no transistor and has no supply.

| Port | Layer | Description |
|---|---|---|
| vref | met4 | DAC reference, the middle plate, reached along the left edge between the vss strips |
| vss | met3 | ground, the bottom plate, reached along the whole left edge; also met5 over the whole block |

The requirement is at least 20 pF between vref and vss at the capacitor-low corner (fast), within 12000 um2. We get 26.4 pF there from the extracted layout in 8417 um2.

## Devices

| Instance | Device | Plates (top, bottom) | Size (um) | Reason |
|---|---|---|---|---|
| xlow0 to xlow8 | cap_mim_m3_1 | vref, vss | 28 x 28 | 12.6 pF at the capacitor-low corner, each square within the kit generator's 30 um |
| xhigh0 to xhigh8 | cap_mim_m3_2 | vss, vref | 28 x 28 | the same squares again, 25.2 pF in all against 20 pF |

At the capacitor-low corner the kit's MIM models give 1.78 fF/um2 on a square 0.055 um wider than drawn, against 2.0 fF/um2 and 0.15 um at typical. Both layers follow the same parameters, so the two layers double the capacitance of one area. The schematic's 25.2 pF at the worst corner is 26 % over the requirement, and the block stays 30 % under its area budget. More capacitance would lower the dip that the largest step causes (0.8 pC / 26.4 pF = 30 mV), but it would lengthen the recovery through a given source resistance, so the block is not grown to fill its budget.

We use no MOS capacitor, because the stacked MIM meets the requirement with 30 % of the area budget to spare. A MOS capacitor would have held its value, though. An nfet_01v8 of 10 um by 10 um with its gate at 0.7 V and its source, drain and body on vss gave 0.703, 0.698 and 0.705 pF at tt, slow and fast, 89 % of its value at 1.8 V at every corner. That deck was run by hand in a scratch folder and is not part of the project.

The kit knows the stacked device throughout. ngspice has models for both MIM layers, Magic's extraction writes cap_mim_m3_2 for cap2m over met4, and LVS matches both device types (the netlist gives a MIM's top plate first).

## Layout

![Layout of sar_vref_decap](vref_decap_layout.png)

layout/sar_vref_decap.py draws the block with klayout.db (build/gds/sar_vref_decap.gds). It measures 90.5 um by 93 um, 8417 um2 against the budget of 12000 um2. The picture shows met5 on top, with the 3 x 3 squares and the vss strips below it.

- met3 covers the whole block on vss and is the bottom plate of every capm square.
- capm and cap2m are drawn on the same 28 um squares at 29 um pitch, so the 1 um gaps are above the 0.84 um spacing of either layer.
- via3 fills each capm square at minimum pitch (0.2 um cuts, 0.4 um pitch), and via4 fills each cap2m square (0.8 um cuts, 1.6 um pitch). Every cut stays 0.2 um inside capm and 0.3 um inside cap2m, because Magic grows each cut by 0.06 and 0.19 um before it checks the surround.
- One met4 plate on vref covers all squares and reaches the left edge.
- met5 covers the whole block on vss and is joined to met3 by met4 strips on the bottom, right and top edges, each filled with via3 and via4. The left edge is left to vref.
- A substrate tap along the bottom edge is joined to met3 through ten via stacks.

The stack needs some care with the kit's rules for a second MIM. The via3 cuts on a capm square lie wholly under the cap2m square above it, because Magic flags a capm contact that crosses the edge of cap2m (cap2m.8). The vss strips are 1.5 um from cap2m, above Magic's 1.34 um from cap2m to unrelated met4, and their own via3 cuts are far from every capm. KLayout's deck and Magic's full rules both find no error.

vss is the block's only ground, and the tap puts the substrate on it. A second ground tapping the substrate would be shorted to it in extraction. With the tap, the extracted netlist has exactly the two ports of the schematic.

vref lies between two vss plates, so no other net couples into it from above or below. Its series resistance is small because every plate is a solid sheet and every square is contacted over its whole area. The extracted netlist signed off carries capacitance only (`parasitics = "c"`): the 18 MIMs and 1.198 pF of wiring capacitance from vref to vss. A Magic extraction with wire resistance (`parasitics = "rc"`), simulated at tt by hand in a scratch folder, gave a series resistance of 45 mohm from 1 MHz to 1 GHz between the two labels. That run is not part of the project.

## Testbench

benches/vref_decap.sp drives vref from a 0.7 V source through 1 kohm and applies a 1 V AC signal at 1 MHz. The current into vref is read from the drop across the resistor, and the capacitance is the imaginary part of the admittance divided by 2 pi f. The bench also prints the operating point of vref (0.7 V at every corner) and the susceptance behind each figure.

## Results

Extracted figures from `signoff run signoff/sar_vref_decap.toml -j 2`, schematic figures from `signoff sim signoff/sar_vref_decap.toml vref_decap --corner tt,slow,fast --schematic -j 2`.

| Corner | cap | Extracted (pF) | Schematic (pF) | Minimum (pF) |
|---|---|---|---|---|
| tt | nominal | 29.73 | 28.53 | 20 |
| slow | high | 33.22 | 32.02 | 20 |
| fast | low | 26.42 | 25.22 | 20 |

The extracted figures exceed the schematic by the 1.198 pF of wiring capacitance. LVS matches the 18 extracted capacitors, merged in parallel by type, and both ports.
