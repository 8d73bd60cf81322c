# Bootstrap held value below vss

bootstrap_stress at fast printed steady_pair_max_v of 1.9504 V. The instance that samples 0 V held out at -0.5 mV, because xsample leaves part of its channel charge on out when it opens. When its input then moved to vdd, xsample saw 1.9505 V from drain to source for the whole hold.

xcompensation, an nfet_01v8 of the same size as xsample with drain and source on out and its gate on sample_n, forms its channel from out as sample_n rises and takes that charge back. A sampled 0 V is now held at +0.26 mV at fast (+0.10 mV at slow), and steady_pair_max_v is 1.9501 V. xcompensation adds about 2.5 fF to out.
