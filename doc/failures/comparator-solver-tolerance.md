# Comparator: wrong decisions at the default tolerance

At slow, with 0.4 mV between the inputs at 0.25 V common mode, the comparator decided the wrong way and the offset bisection wandered by about 0.4 mV from one common mode to the next without any mismatch. The preamplifier outputs sit near 0.67 V, and with the default reltol of 1e-3 the transient accepts node errors of about 0.7 mV, which is close to the 0.8 mV that the preamplifier delivered.

The offset and speed benches now set reltol=1e-5 and vntol=1e-8. The same input was then decided correctly in 3 ns, and the nominal offsets at all three corners stay within 0.07 mV of zero.
