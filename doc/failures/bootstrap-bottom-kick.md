# Bootstrap bottom plate kicked at the start of track

At the start of track bottom floats between xbottom_reset turning off and xbottom_in turning on. In bootstrap_stress at fast it first rose by 0.15 V, from the charge that xkick dumps from control, and then fell to -0.2 V while the gate took its charge out of the boost capacitor. xkick, xrelease, xcharge and xgate_on reached 2.05 to 2.18 V for up to a nanosecond.

A reset driver with a slow falling edge (a 0.42/1 nfet_01v8 pull-down) was meant to hold bottom until the gate had charged. Its node still fell in 0.1 ns, overshot to 2.14 V on the rising edge of sample, and raised the pedestal to 1.75 mV, so it was dropped.

A 200 fF cap_mim_m3_1 from bottom to vss, together with a 1 um xbottom_reset, keeps bottom within 0.02 V of vss, and the pairs at the track edge now stay at 2.02 V or below at fast.
