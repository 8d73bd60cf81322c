# Bias start-up diode in series with the core diodes

The first start-up was a diode-connected pfet_01v8_hvt from pmos_gate to nmos_gate. In bias_startup at tt, slow and fast neither copy of the block started, and the output current stayed near 0.1 nA for the whole 20 us.

The start-up current has to pass through xdiode_p, the hvt diode and xdiode_n in series. Their thresholds add up to about 2.8 V at typical, so at any supply in the range all three sit deep in weak inversion and the injected current is a leakage current.

We replaced it with a start-up that compares a small pull-up current against a mirror of the core and pulls pmos_gate to vss while the core is dead.
