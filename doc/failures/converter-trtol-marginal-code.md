# Converter code moved by the truncation tolerance

ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices, so the converter decks ran
with a truncation tolerance seven times tighter than their reltol of 1e-4 asks for. Setting
`xtrtol=7` in converter_bench.inc took a third off a converter_dc run and gave the same 17 codes at
tt, but at slow the +0.5 V input came out 880 where the old deck gave 881. `xtrtol=5` gave 880
as well. A reference run of the same deck at reltol=1e-5, trtol 1 and a 2 ns step ceiling gave
881, and so did trtol 1 and 3. The input sits within 0.05 LSB of the 880/881 transition (the
noiseless model needs a 0.05 LSB shift to give 880), so the comparator's decision there depends on
how finely its regeneration is integrated.

The converter decks now set `xtrtol=3`, which gave every code of the old deck at tt and slow.
model_steps.sp keeps `xtrtol=7`, because it makes no decision: its steps are settled plate levels
and came out the same to 0.1 uV.
