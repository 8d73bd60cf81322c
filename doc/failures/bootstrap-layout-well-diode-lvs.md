# Bootstrap layout: well diode unmatched in LVS

The first LVS of the drawn switch matched every device but one. The schematic's xwell, a sky130_fd_pr__model__parasitic__diode_pd2nw from vss to top that stood for the boosted n-well, had no partner in the layout, so top and vss stayed unmatched.

Magic extracts no device for the junction between an n-well and the substrate. It gives the well only an area capacitance to vss (120 aF/um2), which the extracted netlist carries as a capacitor from top to vss.

xwell was removed from the schematic, with a comment saying where the load now comes from. The extracted well is about 2 fF against about 8 fF for the kit's diode at 1.95 V, since the sidewall is missing. Added back to the extracted netlist in a scratch run at slow, the diode delays settling to 0.1 LSB by 6 ns and lowers the largest pair by 3 mV, so the omission is small and leans toward the stress limit.
