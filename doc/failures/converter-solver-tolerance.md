# Converter codes set by the solver tolerance

converter_dc at tt gave 878 at +0.5 V and 145 at -0.5 V with the default reltol of 1e-3, and
879 and 144 with reltol=1e-4, which the 0.44 % gain error of the array predicts (879.3 and
143.7); every other code agreed, and the code error fell from 0.81 to 0.5 LSB. Both inputs sit within a fraction of an
LSB of a code transition, where the comparator sees a fraction of a millivolt, and the default
tolerance accepts node errors of that size (the comparator offset bench had already shown a
0.4 mV input decided wrongly at slow at 1e-3).

The converter benches now run at reltol=1e-4, which costs about half as much time again
(converter_dc at tt took 10.5 instead of 6.8 minutes on two shared cores).
