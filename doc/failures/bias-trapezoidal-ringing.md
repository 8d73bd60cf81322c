# Ringing branch currents in bias_startup

In bias_startup at tt the output current of the ramped copy crept from 0.5 to 0.9 uA over 15 us, and it differed from the zero-state copy, although every node voltage of the two copies agreed to 10 uV. Printed step by step, the current alternated between 1.95 uA and -8 nA.

Trapezoidal integration does not damp the capacitor currents, so a current error left over from the fast start-up rings from step to step while the voltages stay correct. Currents read through 0 V sources inherit that ringing.

The bench now sets method=gear. Both copies then settle to the same current, 0.9707 uA at tt with that netlist.
