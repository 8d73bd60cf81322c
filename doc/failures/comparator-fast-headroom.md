# Comparator: pair headroom at the fast corner

Once the benches used the bias block instead of a fixed 1 uA, the tail current became 7.5 uA at slow, 10.2 uA at tt and 13.7 to 15.2 uA at fast. With the 120/1.2 um pair and 5/5.6 um loads, comparator_headroom at fast gave a pair margin of only 35 mV at 0.25 V common mode, and the preamplifier gain moved from 1.83 at 0.25 V to 2.31 at 0.6 V. At fast the pair's |VT| is low, so its source sits only about 0.78 V above ground at 0.25 V, while the larger current raises the diode voltage of the loads.

We traded gain for headroom. The pair became 69/2.1 um (W/L of 33, the same area), which raises VSG in moderate inversion faster than VSDsat, and the loads became 6/5 um for a lower VGSn. The tail became 200/2 um so that its current stays flat over the common mode. The pair margin at fast rose to 126 mV and the gain at fast became 1.73 at both ends of the common mode, at the cost of a gain of 1.39 to 1.46 at slow. The latch input pair was enlarged to 36 um2 to keep the offset sigma within budget.
