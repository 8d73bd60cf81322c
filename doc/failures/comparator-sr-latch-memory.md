# Comparator: offset that remembered the last decision

The first cut drove a NOR SR latch straight from the StrongARM outputs. In the comparator_offset bench at tt without mismatch, the bisection settled at -4.36 mV at 0.25 V and +4.30 mV at 0.6 V common mode, and a 30-seed tt run of the same cut showed offset changes with common mode of up to 2.2 mV. A transient at 0.25 V with the inputs 4 mV apart showed the latch deciding against the preamplifier.

The StrongARM outputs saw different gate loads depending on which SR output was high, because each NOR input transistor had its drain at a different rail. The latch offset therefore followed the stored decision, which in each bench transient was whatever state the operating point had found.

Each StrongARM output now drives its own inverter, and a NAND SR latch is driven from the inverters. Both inverters are in the same state during reset, so the latch sees equal loads whatever the stored decision. The nominal offset then fell below 0.05 mV at tt and fast.
