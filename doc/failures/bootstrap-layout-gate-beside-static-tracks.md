# Bootstrap layout: gate lagging bottom at the hold edge

The first extracted switch reached 2.0099 V in bootstrap_stress at slow with a 1.95 V supply, against 1.977 V for the schematic without wire loads. The pair was gate to bottom (Vgs of xfollow, Vds of xdischarge) about 4.5 ns after sample fell, with vin at vdd.

The gate track ran between the vdd and control tracks, and the node carried about 6 fF of wiring to nodes other than bottom. At the hold edge bottom falls through xbottom_reset, while xdischarge, whose gate is control at vdd, conducts only once bottom has fallen. The extra gate capacitance made the gate lag further. A scratch run of the schematic with 7 fF from gate to vss gave 2.024 V, and with 7 fF from gate to bottom 1.957 V.

The gate track now runs between two bottom tracks, which move with it in track and pull it down at the hold edge. Its wiring to bottom rose from 1.6 to 3.6 fF and to other nodes fell to about 5 fF, and the pair fell to 1.9810 V.
