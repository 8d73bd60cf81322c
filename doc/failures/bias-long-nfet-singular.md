# Singular matrix with a long narrow nfet_01v8

With an nfet_01v8 of w=0.42 and l=20 in the block, bias_startup at slow aborted on its first time point with "Transient op failed, timestep too small". ngspice reported a singular matrix at that device's internal source node in the ramped copy, whose supply is 0 V at the start.

The likely cause is that at zero bias and 0 C the conductances around that device's internal nodes are too small for the solver. The same circuit ran normally with l=8 or l=10, with w=0.5 and l=16, or with w=1 and l=20.

No device of that shape is left in the block. Long narrow devices are used only as pfet_01v8_hvt, and bias_startup runs cleanly at all three corners with them.
