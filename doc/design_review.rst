Design review
=============

The plan was read by reviewers who had no part in it, and a second set of cases came from a
later reading of the plan and the requirements. Each failing case below was fixed in the
plan before design started, or in the circuit when a run showed it. The last column names the
run that covers the case and what that run showed here. The first two tables give the
figures of the first cut, from the schematic with estimated wire loads. The third table comes
from the first cut's own review and gives figures with the comparator and the bias block
drawn and extracted, unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - Top-plate parasitics shrink full scale to 1.4 V / (1 + Cp/Ca), and the comparator
       pair's gates alone took 10 to 12 % of the array at the capacitor-low corner, so the
       -0.5 dBFS sine clips.
     - high
     - Input switches keep the pair's gates off the top plates. Cp of switch junctions and
       wiring stays under 4 % of the array at the capacitor-low corner.
     - top_plate bench, a project goal of at most 4 %: cp_pct is 0.38 % at tt, 0.31 % at slow
       and 0.45 % at fast (the capacitor-low corner), from `signoff sim ... top_plate
       --corner tt,slow,fast`. converter_dc at ±0.65 V converts without clipping at all
       three corners. model_sine prints the full scale measured from the steps, 1.3936, 1.3946
       and 1.3924 V at tt, slow and fast, and sets its -0.5 dBFS sine from it.
   * - The pair's gate charge at the sampling instant depends on the input and returns to
       the top plates as 2 to 3 LSB of INL.
     - high
     - The gates are shorted together and cut off while sample is high, and connect rises
       only after the sampling switches open.
     - converter_dc at tt with vd = 0, ±10 LSB, ±0.05, ±0.1, ±0.2 ... ±0.65 V in the CI run:
       code error 0.50 LSB after endpoint gain and offset removal. The codes at ±0.05 and
       ±0.1 V are 548, 475, 585 and 438, each the floor of what the measured 0.44 % gain
       predicts, so no gate-charge bump shows. The model, whose steps are taken at balance, agrees
       with the transistors within 1 LSB on every input at every corner.
   * - With the pair's n-well on its source, the pair leaves saturation at 0.25 V common
       mode at the fast corner.
     - high
     - The pair's n-well is on vdd. Margins are held at all three corners.
     - comparator_headroom at tt, slow and fast: tail margin 486, 159 and 706 mV, pair margin
       245, 309 and 126 mV. cm_shift_mv over 30 seeds stays at or below 0.15 mV at slow and fast.
   * - No device terminal pair can stay under 1.95 V in a bootstrapped switch, because the
       sampling gate reaches vin + vdd.
     - medium
     - The rule is |Vgs|, |Vgd| and |Vds| at most 1.95 V in track and hold, the sampling
       device's gate-to-body excepted while its channel is inverted.
     - bootstrap_stress at fast, 1.95 V, vin at 0, 0.95 V and vdd: in the first cut every pair
       stayed at or below 1.9504 V away from the edges of sample and reached 2.02 V at them.
       The third table carries the case on.
   * - The first conversion after power-up or reset samples with empty boost capacitors and
       still pulses valid, and rst_n is released without a synchronizer.
     - medium
     - Reset holds the converter in hold, rst_n is released through two flops, and valid
       stays low for the first conversion after reset.
     - converter_dc: the first valid strobe comes at 10.63 us, in the second conversion after
       reset, and the post fails on any extra strobe because the number of codes must equal
       the number of planned inputs. bootstrap_stress showed the first track with empty boost
       capacitors 0.15 to 0.78 V short in the first cut (0.7 mV to 0.45 V after the changes of
       the third table) and the next one settled. logic_reset finds sample low in reset and no
       unknown output; logic_bench releases reset at eight clock phases and sees no valid in
       any first conversion, and the planted fault that raises valid there gives 8 failures.
   * - CI time was undercounted, about 4.7 CPU-hours with unbounded runs.
     - medium
     - Every bench is bounded by count and timed once. Faults sit on short rows.
     - The whole `.ci/run` is timed and its time is in the README.
   * - valid was defined both as a strobe on changed data and as a pulse in every conversion.
     - low
     - valid pulses in cycle 14 of every conversion.
     - logic_bench repeats 40 inputs, and each repeat still pulses valid once, one clock
       wide, with the same code (failures = 0).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - Comparator noise was budgeted at its gates, but the gates' capacitance dilutes the
       sampled signal by (Ca + Cp)/(Ca + Cp + Cg) once connect rises, so a gate-referred
       total can pass while the input-referred one fails.
     - high
     - noise.total_mv is referred to inp and inn: the gate-referred comparator noise is
       multiplied by the dilution measured at that corner before the sampling noise is added.
     - noise at tt, slow and fast: dilution 1.07, 1.06 and 1.10 (Cg 339 to 373 fF), total
       0.18 to 0.19 mV against 0.48 mV.
   * - The model would compare an undiluted sample with DAC steps measured with the
       comparator attached, 39 LSB apart at 0.5 V, and steps measured with a steered pair
       carry gate charge that cancels in the circuit.
     - high
     - The model must take its steps with the gates cut off and multiply Vos(vcm) and the
       comparator noise by the measured dilution of the same block run.
     - benches/model_steps.sp takes the steps with connect low and the dilution from a second
       hold with connect high in the same run (1.059, 1.049 and 1.086 at tt, slow and fast).
       model_difference_lsb is 1 LSB at every corner and on the three mismatch seeds.
   * - A 20 us start-up bench ramps the supply in microseconds, and displacement current can
       start a beta multiplier whose start-up branch is dead.
     - high
     - bias_startup also starts a second copy from the zero-current state at full supply and
       prints the worse time.
     - bias_startup: 1.24, 4.14 and 0.77 us at tt, slow and fast. With the start-up branch
       removed the zero-current copy never starts, and the planted fault
       tests/faults/bias_kick_on_wrong_gate.patch fails the row at every corner.

Review of the first cut
-----------------------

A review of the first cut on the schematic found six more cases. Each was fixed or settled
before the comparator was drawn, and the runs in the last column were made again with the
comparator and the bias block drawn and extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - The sampling switch's devices reached 2.02 V (2.035 V over 10 seeds) for about 0.1 ns at
       the edges of sample, and xbottom_in and xfollow see vin + 0.9 vdd from gate to body, a
       case the stress rule did not name.
     - medium
     - sample reaches the cell's gates through 15 kOhm of res_high_po into 100 fF, a 1 pF MIM
       on the input takes the overlap charge, and a dummy switch holds a sampled 0 V above vss.
       The boosted-gate case is written into the stress rule: the channels are inverted, with
       the gate at least 1.56 V above every drain and source at fast, so the oxide sees at
       most the boost.
     - bootstrap_stress is a project row (pair_max_v, at most 1.95 V, edges included) at fast
       and at slow with vdd at 1.95 V: 1.9534 V at fast (1.9536 V over 10 seeds) and 1.9664 V
       at slow with 1.95 V. Still missed after three recorded attempts, so it stands open in
       signoff/pending with its best figures (doc/bootstrap.md).
   * - The noise estimate left the StrongARM latch out, while the model's SNDR row leaves only
       about 0.43 mV for comparator and sampling noise.
     - medium
     - noise adds latch_mv from .noise of a copy of the latch at the start of evaluation,
       band-limited to its measured integration time and divided by the preamplifier gain.
     - noise at tt, slow and fast: latch_mv 0.132, 0.077 and 0.200 mV, total_mv 0.229, 0.208
       and 0.290 mV against 0.48 mV and the 0.43 mV that SNDR leaves (0.314 mV at the worst
       crossing).
   * - The static offset estimate (2.4 mV at slow) and the 30 seeds (1.6 mV) disagreed, and
       the causes were not separated.
     - medium
     - A sensitivity run steps each matched device's threshold and weighs the trip shift with
       the kit's matching constants.
     - `make offset-sensitivity` at slow on the schematic: predicted 1.91 and 1.98 mV at 0.25
       and 0.6 V, against 1.58 and 1.63 mV for the offset rows' seeds and 1.97 and 2.03 mV
       for a second draw. The pair, loads, latch inputs, cancelling devices and cross-coupled
       PMOS carry 99 % of the variance and are mirrored in the layout. Extracted, 100 seeds
       give 2.11 and 2.17 mV against 3 mV (doc/comparator.md).
   * - Each trip point was found from a fresh operating point, while in a conversion every
       decision follows another and the preamplifier outputs dip at each one.
     - low
     - comparator_hysteresis finds the trip point after a decision either way and prints the
       larger difference. A project row bounds it at 0.14 mV (0.1 LSB), the share that the
       DC code budget gives droop and reference settling.
     - comparator_hysteresis at tt, slow and fast: 0.034, 0.008 and 0.060 mV (0.074 mV at the
       worst crossing). The memory comes from the SR latch's stored state, not the dip.
   * - At slow the top plates dipped to about 0.04 V each time a group switched, because the
       plates held on vref by the lvt pull-ups follow the top plate until they recover.
     - medium
     - converter_dc prints the lowest top plate over the hold windows, and a project row holds
       it above 0 V so that no n+ junction on a top plate is forward-biased.
     - converter_dc: 89.7, 38.9 and 143.7 mV at tt, slow and fast, and 17.5 mV at the worst
       crossing (ss, 1.95 V, 0 C, `make crossings`). No junction is forward-biased, so no
       charge is lost and the drivers were left as they are.
   * - Only the comparator had been run with mismatch.
     - medium
     - A project row runs converter_dc at slow over 3 fixed mismatch seeds, within 3 LSB for
       every seed. A whole-converter run takes about 7 minutes of one core, which sets the
       count.
     - converter_dc at slow with mismatch: code error 0.46, 0.85 and 0.46 LSB after endpoint
       gain and offset removal, offset error 1.5, 1.5 and 0.5 LSB (the draw since the
       comparator and arrays come first in the netlist, see the last table).

The crossings of the specification's ranges were run once outside CI (`make crossings`,
doc/crossings.md). They added two project rows: the pair headroom at fast with a 1.5 V
supply (59.6 mV, held to at least 50 mV), and the switch stress at slow with 1.95 V.

Review of the model stage
-------------------------

Building the model and its benches brought two more cases.

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - ngspice draws mismatch in instance order, so the model's block runs under a seed saw
       another comparator and other capacitors than the converter_dc run under that seed.
     - high
     - The comparator, the bias block and the two arrays are the first instances of the top
       level and of the offset bench, and the steps are measured on the whole converter.
     - The offsets measured by the three mismatch runs of converter_dc equal those of the
       offset rows' seeds 1 to 3, and model_difference_lsb is 1 LSB on each
       (doc/failures/model-mismatch-draw-order.md).
   * - The noise bench timed only the set output of the latch, which never rises when a
       seed's offset exceeds its 1.2 mV input, and voided 10 of the 40 DNL seeds.
     - medium
     - The bench times the higher of the two latch outputs.
     - model_dnl: 40 of 40 seeds give dnl_ok = 1. Without mismatch the noise figures are
       unchanged (doc/failures/noise-integration-under-mismatch.md).
