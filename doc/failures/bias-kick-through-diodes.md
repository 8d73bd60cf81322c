# Bias start-up kick through both core diodes

The first version of the current-comparing start-up had its kick transistor from pmos_gate to nmos_gate. In bias_startup at slow the ramped copy reached 90 % of its final current 10.3 us after the supply, over the 10 us limit.

The kick current went through xdiode_p and xdiode_n in series. At 1.5 V and slow their thresholds add up to more than the supply, so with the kick fully on the output current reached only about 80 nA, and the core took several more microseconds to regenerate from there.

xkick now pulls pmos_gate to vss. xmirror_p then drives nmos_gate with several microamps, and the start at slow fell to 3.8 us with that netlist.
