# Array layout: uneven wiring between groups narrowed the b7 codes

With the partly used quads fixed, the steps that model_steps measured on the extracted array at tt
gave dnl_static_lsb = 0.083 against the 0.1 LSB budget, with the codes at the b7 transitions (256 and
768) 0.083 LSB narrow. The extracted wiring between the top plate and each group differed by up to
0.025 fF a unit: b7 had 0.679 fF a unit, b3 0.703 fF and b4 0.695 fF. A quarter of a percent of the
coupling, summed over 128 units, is 0.04 LSB.

Three causes were found in the layout, and each was checked by `signoff extract signoff/sar_cdac.toml
sar_cdac` and the couplings that it prints:

- The units of the first and last quad columns had no met4 strap toward the ring, so they coupled
  less to their own plate than the rest. Every unit now has its strap stub into the gap beside it.
- The spines began and ended at the centres of the outer unit rows, so half of those units had no
  spine beside them. The spines now run the full height of the quads.
- The met1 buses of b8 and b7 lay in the gap between the bottom quad row and the ring, under the
  fringe of the bottom row's met4. The buses now lie under the ring's plate, which shields them.

Spines in the two gaps beside the ring made the outer units alike too, but their fringe onto the
ring's plate raised the array's own top-plate parasitics to 1.04 % at fast against its 1 %, so they
were left out. What remained depends on where each group's quads sit. Within each radius the ruler
sequence takes the quads in angular order, and its start decides which group gets which position.
Of the sixteen starts tried at 0.4 rad steps, the estimate from the extracted couplings
ranged from 0.039 to 0.114 LSB, and the layout now starts straight below the centre, at 0.039 LSB.
