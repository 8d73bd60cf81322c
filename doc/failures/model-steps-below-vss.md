# Plate steps measured below vss

The first steps deck took every group down on both sides in one hold, from the 0.6 V common
mode. Both top plates then ended at -0.096 V, and the small groups were measured with the
plates between -0.01 and -0.096 V (-0.11 V at the dips), which no conversion reaches: the
n+ junctions on the top plates were forward-biased and their capacitance was taken away from
its working range. Read from the waveforms of a scratch copy of the deck at tt.

Fix: two holds, each taking groups 8 to 0 on alternate sides as a mid-scale conversion does
(even groups on p in the first hold, on n in the second), so that the plates stay between
0.13 and 0.6 V after each step (0.037 V at the dip of group 8). The steps at tt moved by at
most 0.04 % (step 0 from 1.3603 to 1.3608 mV, step 8 unchanged at 348.41 mV), but at fast,
where the forward-biased junctions at 70 C leak most, step 0 moved by 1 % (1.346 to 1.360 mV)
and SNDR from 59.62 to 59.71 dB. The dilution
is now taken at about 0.25 V common mode (1.059 at tt, against 1.063 at 0.6 V), from `.ci/run` on a clean clone.
