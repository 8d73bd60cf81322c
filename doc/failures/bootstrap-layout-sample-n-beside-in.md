# Bootstrap layout: sample_n coupling into in

With the gate track moved between the bottom tracks, sample_n ran beside in for 30 um. bootstrap_stress at fast then printed a pedestal of 0.90 mV, against 0.26 mV on the schematic.

sample_n rises at the hold edge while xsample is still on. Through 2.7 fF of wiring it lifted in, and part of that charge stayed on out after the switch opened. A scratch run of the schematic with 2.7 fF from sample_n to in raised the pedestal from 0.26 to 0.64 mV.

sample_n now has vdd and bottom beside it, and in keeps 1.2 um from its neighbours. The pedestal fell to 0.55 mV at fast. What remains comes from out's coupling to bottom and sample_n and from the slower gate edge.
