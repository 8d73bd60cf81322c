Design review
=============

The plan was read by reviewers who had no part in it, and a second set of cases came from a
later reading of the plan and the requirements. Each failing case below was fixed in the
plan before design started, or in the circuit when a run showed it. The last column names the
run that covers the case and what that run showed here. Unless a row says otherwise, every
figure comes from the schematic with estimated wire loads, because no block is drawn yet.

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
       three corners. The model's full-scale print comes with model_sine, not built yet.
   * - The pair's gate charge at the sampling instant depends on the input and returns to
       the top plates as 2 to 3 LSB of INL.
     - high
     - The gates are shorted together and cut off while sample is high, and connect rises
       only after the sampling switches open.
     - converter_dc at tt with vd = 0, ±10 LSB, ±0.05, ±0.1, ±0.2 ... ±0.65 V in the CI run:
       code error 0.50 LSB after endpoint gain and offset removal. The codes at ±0.05 and
       ±0.1 V are 548, 475, 585 and 438, each the floor of what the measured 0.44 % gain
       predicts, so no gate-charge bump shows. model_difference_lsb comes with the model.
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
     - bootstrap_stress at fast, 1.95 V, vin at 0, 0.95 V and vdd: every pair stays at or below
       1.9504 V away from the edges of sample. Open: during the sub-nanosecond edges pairs reach
       2.02 V (2.035 V over 10 seeds), and xbottom_in and xfollow also see vin + 0.9 vdd from
       gate to body with inverted channels, a case the rule does not name. Listed in
       signoff/pending.
   * - The first conversion after power-up or reset samples with empty boost capacitors and
       still pulses valid, and rst_n is released without a synchronizer.
     - medium
     - Reset holds the converter in hold, rst_n is released through two flops, and valid
       stays low for the first conversion after reset.
     - converter_dc: the first valid strobe comes at 10.63 us, in the second conversion after
       reset, and the post fails on any extra strobe because the number of codes must equal
       the number of planned inputs. bootstrap_stress shows the first track with empty boost
       capacitors 0.15 to 0.78 V short and the next one settled. logic_reset and logic_bench
       are not built yet.
   * - CI time was undercounted, about 4.7 CPU-hours with unbounded runs.
     - medium
     - Every bench is bounded by count and timed once. Faults sit on short rows.
     - The whole `.ci/run` is timed and its time is in the README.
   * - valid was defined both as a strobe on changed data and as a pulse in every conversion.
     - low
     - valid pulses in cycle 14 of every conversion.
     - converter_dc repeats no code, so it does not show this. logic_bench with a repeated
       code is not built yet.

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
     - Not built yet. The rule stands in the pending row of the model.
   * - A 20 us start-up bench ramps the supply in microseconds, and displacement current can
       start a beta multiplier whose start-up branch is dead.
     - high
     - bias_startup also starts a second copy from the zero-current state at full supply and
       prints the worse time.
     - bias_startup: 1.24, 4.14 and 0.77 us at tt, slow and fast. With the start-up branch
       removed the zero-current copy never starts, and the planted fault
       tests/faults/bias_kick_on_wrong_gate.patch fails the row at every corner.
