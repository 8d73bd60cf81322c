# Array layout: dummies beside the small groups added to their weight

The first clean array put b0, b1, b2 and the terminating unit into quads like every other group and
filled each quad's free slots with dummy units. A dummy in a quad must share the quad's met3 plate,
because units of different nets need 1.34 um between capm and unrelated met3 and the quad keeps them
0.84 um apart, so the dummies were shorted to the group's own bottom plate. `signoff extract
signoff/sar_cdac.toml sar_cdac` then gave every top plate a wiring capacitance to its own group of
0.68 fF a unit in the full quads, but 2.02 fF to b0, 1.94 fF a unit to b1 and 1.20 fF a unit to b2.
Magic counts the coupling from an active unit's met4 and capm to a neighbouring dummy on the group's
net as part of the group. Summed over the three small groups this made the code widths at the b3 to
b8 transitions 0.58 to 0.68 LSB narrow, computed from the extracted capacitances.

Leaving the free slots empty over a whole quad plate still gave 1.30, 1.22 and 0.90 fF, because the
met4 edges of those units then fringe onto the bare plate under the empty slots.

Fix: a partly used quad keeps its plate under its own units only, with 0.14 um of enclosure and a tab
for its via, and its free slots stay empty. The extracted couplings are then 0.65, 0.58 and 0.65 fF a
unit, and the code widths from the extracted capacitances lie within 0.06 LSB of the mean. The units of
these four nets are the only ones whose neighbours differ from the rest: each has one or two empty
slots beside it at the inner spacing.
