# Bias start-up sensing pmos_gate against nmos_gate

The second start-up was an nfet_01v8 from vdd into nmos_gate with its gate on pmos_gate. It is meant to conduct only while pmos_gate minus nmos_gate is above one threshold. It started the block from the zero-current state at every corner, but in bias_startup at slow the ramped copy stayed dead. Stretched to a 2 ms transient, it started only after 271 us.

After a ramp the dead core does not sit at pmos_gate = vdd and nmos_gate = 0. Leakage holds it at about 0.73 V and 0.12 V at slow, so the sensed difference is 0.61 V, under the device's threshold with body effect. With the core running at fast the same difference is already 0.49 V, so no single threshold separates the two states over the supply and process range.

We dropped threshold sensing and now compare currents. An hvt pull-up gated by nmos_gate lifts the start node, and xsense, a half-size copy of xdiode_n, pulls it back down once the core carries current.
