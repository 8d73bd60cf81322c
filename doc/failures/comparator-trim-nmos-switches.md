# Trim switches as NMOS on the diode node

The first trim switched each bit's current onto trim_sum through a minimum nfet_01v8, and
trim_sum onto diode_p or diode_n through two more. Their sources sit at the diode voltage,
about 0.61 V, with the body on vss. With body effect their threshold rose to about 0.7 V, so at
a 1.4 V gate they kept under 0.1 V of overdrive, and less at slow with 1.5 V. The current
sources ran out of headroom: at tt the shift stopped at 2.5 mV above eight units with the sign
high (operating points of the preamplifier balance, schematic).

Fix: PMOS switches with active-low gates from seven minimum inverters. Their sources sit near
0.9 V, so the current sources keep over 0.4 V of drain-source voltage at slow.
