# Model block runs drawing another mismatch than the converter

The model's parameters under a mismatch seed must be those of the converter_dc run under the
same seed, or the agreement on the mismatch seeds compares two different circuits. As first
laid out, the offset bench had the bias block, both arrays and two kit cells ahead of the
comparator, and the converter had 34 kit buffers ahead of it. ngspice draws the kit's
mismatch parameters in instance order from one seeded generator, so the same seed gave the
comparator other offsets in the two decks. A three-capacitor deck showed the rule: one more
capacitor ahead of two others changed both of their values, one behind them changed nothing.

Fix: the comparator, the bias block and the two arrays are the first four instances of
cells/sar_adc.sp and of benches/comparator_offset.sp, and benches/model_steps.sp measures the
steps on the whole converter with a sequencer in place of the logic. In the CI run at slow,
seed 2 (offset -1.64 mV) moves the transistor code at 0 V from 512 to 513 and the model
moves with it, and the offsets that the model benches measured under seeds 1 to 3 equal
those of the offset rows' seeds 1 to 3. The reordering gave the offset rows a new draw of
their 30 seeds (1.82 and 1.88 mV at slow, against 1.49 and 1.56 mV before).
