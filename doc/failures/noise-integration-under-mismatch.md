# Noise bench voided by a mismatch seed

The model benches run benches/noise.sp under every mismatch seed. The first 100-seed DNL run
at slow (`make model-long`) lost 24 seeds, and the CI draw of 40 lost 10, all with
"measure decision_edge when(WHEN) : out of interval". The bench times the latch from clk to
the rise of its set output at a 1.2 mV input, which is decided the other way whenever a
seed's offset is above 1.2 mV, so set never rose.

Fix: the bench times the higher of the two latch outputs (set or reset). Without mismatch the
figures are unchanged (integration 5.2341 ns and total 0.207965 mV at slow, before and
after); seed 12 of the CI draw gives 5.72 ns and 0.211 mV.
