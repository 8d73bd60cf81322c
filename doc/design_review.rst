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

Review of the signed-off specification
--------------------------------------

A review of the model stage, and the plan's stages 4 to 6, brought four repairs to the signed-off
converter and five plan cases for the later stages. The runs below were made with every leaf
block drawn and extracted (`.ci/run` on a clean clone, unless the row says otherwise).

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - The sampling switch's stress stays above 1.95 V after three recorded attempts, and any
       CMOS edge at a 1.95 V supply overshoots its rail (the kit buffer by 25 mV).
     - medium
     - The row carries out_of_reach with its three records and stays printed and pending with
       its best figure. The pending row names the device, pair and input level of the steady
       part, read from a waveform.
     - bootstrap_stress on the drawn switch: pair_max_v 1.9590 V at fast and 1.9809 V at slow
       with vdd at 1.95 V (1.9534 and 1.9664 V on the schematic). The slow figure is gate to
       bottom at the hold edge with the input at vdd. The steady part, 1.9548 V, is xkick's
       Vgs and Vgd with the input at 0 V, 50 ns into track, while bottom recovers from the
       gate's charge; it does not occur inside the 0.25 to 0.95 V range (signoff/pending).
   * - model_difference_lsb sat at its 1 LSB limit on every run, because the model adds noise
       where the transistors carry none, so the agreement showed no margin.
     - medium
     - converter_dc also prints model_edge_lsb, the largest input shift over the DC inputs that
       the noiseless model needs to give each transistor code, searched in steps of 0.05 LSB.
       Project rows hold it to 0.25 LSB at every corner and on the mismatch seeds.
     - model_edge_lsb 0, 0 and 0.20 LSB at tt, slow and fast, and 0, 0.05 and 0 LSB on the three
       mismatch seeds at slow. tests/test_model.py checks the search on known codes.
   * - `make` on a fresh clone built the logic and stopped, because the converter target did not
       build the layouts that the configuration names, and it also ran the 1.4 V and mismatch
       runs.
     - medium
     - The converter target depends on the logic, the layouts (file targets on their scripts)
       and the generated netlists, and runs converter_dc and converter_sine at tt with
       --samples 0 and --at vdd=1.8.
     - `make` on a fresh clone of eec1bf9 built the logic, the six layouts and the stimulus
       (unchanged against the committed files) and ran converter_dc and converter_sine once
       each at tt, 1.8 V: code errors 0.54 and 0.74 LSB, in 23 minutes of wall time on 2
       cores.
   * - CI took 30 minutes and 183 CPU-minutes on 8 cores, and a machine with 2 cores must
       still end within 120 minutes.
     - medium
     - .ci/run prints its CPU time beside its wall time. The whole-converter decks
       (converter_bench.inc, model_steps.sp) use KLU, which took a quarter off a model_steps
       run with the same steps. Each new drawn-block configuration costs under 3 CPU-minutes.
     - `.ci/run` on a clean clone of 6c368bf: 4021 s of wall time and 25270 s of CPU time on
       8 cores, so 45 minutes and about 200 CPU-minutes are missed here. converter_dc's
       transistor run at tt took 1317 s of CPU for the last commit before this stage and 1294
       s for this one, side by side on this machine, where the budget assumed about 7
       minutes. The 5 ns step ceiling took a converter_dc run at tt from about 21 to 13
       minutes with the same codes. Still open, and said in the README.
   * - Plan case 11: the calibration decision of cycle 15 comes with the tail off.
     - high
     - The calibration stage opens the tail for it as for any decision.
     - Not answered here: the calibration stage answers it with its transistor loop at each
       corner.
   * - Plan case 12: the 11 uA power budget needs a per-decision tail and gated clocks.
     - high
     - The power stage.
     - Not answered here: the power stage answers it with supply_current_total at tt.
   * - Plan case 13: power-down with clk running still switches the clock tree, and the bias
       start-up stack turns on.
     - high
     - The power stage: pd stops clk at the input and opens the start-up stack.
     - Not answered here: the power stage answers it with powerdown_current and wake_up_time.
   * - Plan case 14: calibration rows on extracted transistors at many seeds push CI past its CPU
       budget.
     - medium
     - The calibration stage: trim steps once a corner, seed figures from the model.
     - Not answered here: the calibration stage answers it with the CPU time of `.ci/run`.
   * - Plan case 15: trim range and its common-mode shift.
     - high
     - The calibration stage: trim[6:0], step at most 0.27 mV, range at least 8.8 mV.
     - Not answered here: the calibration stage answers it with the trim bench at three
       corners.

Drawing the blocks
------------------

Drawing the leaf blocks brought these cases. Each block's figures are set beside its schematic's
in the block notes (doc/cdac.md, doc/bootstrap.md, doc/plate_drivers.md, doc/vref_decap.md).

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - Dummies in the partly used quads of b0, b1, b2 and the terminating unit share the group's
       plate, and their coupling to the neighbouring top plate counts as part of the group: the
       codes at the b3 to b8 transitions came out 0.6 LSB narrow.
     - high
     - Partly used quads keep their plate under their own units only, and their free slots stay
       empty.
     - Extracted couplings 0.64 to 0.72 fF a unit for the small groups against 0.68 for the
       rest (doc/failures/cdac-layout-dummies-beside-small-groups.md).
   * - Uneven met4 around the edge units, buses under the bottom row's fringe and the order of
       the groups left the b7 codes 0.083 LSB narrow at tt.
     - medium
     - Straps and full-height spines for every unit, buses under the ring, and the group order
       started straight below the centre.
     - dnl_static_lsb 0.028, 0.024 and 0.034 LSB at tt, slow and fast against 0.1 LSB
       (doc/failures/cdac-layout-uneven-group-wiring.md).
   * - The extracted array must keep every unit its own device, or its units share one
       mismatch draw, and the model's block runs must draw what the converter draws.
     - high
     - Every unit is its own capm. The comparator, bias block and arrays stay the first
       instances.
     - build/extracted/sar_cdac.spice holds 608 cap_mim_m3_1: the 512 units and 96 dummies
       on vref. The offsets measured by the three mismatch runs of converter_dc, -1.947 and
       -2.069, -1.654 and -1.593, -0.592 and -0.543 mV at 0.25 and 0.6 V, equal those of the
       offset rows' seeds 1 to 3.
   * - The generator slip of the first cut (255 units for 256) no longer reaches a simulation
       once the array is drawn.
     - medium
     - The slip is now caught by LVS of the drawn array, and a new circuit fault that moves a
       model figure ties the p side's top-plate wire load to bot_p8.
     - signoff/sar_cdac.toml catches both array faults by LVS, and signoff/sar_adc.toml catches
       the wire-load slip by dnl_static.

Schematic against extracted
---------------------------

The schematic column is `signoff sim signoff/sar_adc.toml model_sine top_plate --corner
tt,slow,fast --schematic` (every block schematic, with the top-level wire loads of the
floorplan), except the gain error, which comes from the last CI run before the leaves were
drawn (comparator and bias extracted, the other leaves schematic with estimated loads), and the
block rows, which come from each block's own configuration with and without --schematic. The
extracted column is `.ci/run` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (tt, slow, fast)
     - Schematic
     - Extracted
   * - Top-plate parasitics, share of the array (%)
     - 0.32, 0.27, 0.38
     - 0.84, 0.71, 0.99
   * - Full scale from the measured steps (V)
     - 1.3957, 1.3964, 1.3949
     - 1.3853, 1.3876, 1.3825
   * - Gain error of the endpoint fit (%)
     - 0.44, 0.44, 0.44
     - 1.07, 0.86, 1.28
   * - Ratios of steps 1 to 8 to the step below, p side, tt
     - 2.0002, 1.9998, 2.0001, 1.9998, 2.0002, 1.9999, 2.0002, 1.9999
     - 1.9866, 2.0160, 1.9967, 1.9956, 2.0002, 2.0009, 1.9996, 2.0002
   * - Same at slow
     - 2.0001, 1.9998, 2.0001, 1.9998, 2.0002, 1.9999, 2.0002, 1.9999
     - 1.9888, 2.0132, 1.9974, 1.9963, 2.0002, 2.0007, 1.9997, 2.0002
   * - Same at fast
     - 2.0001, 1.9998, 2.0001, 1.9998, 2.0002, 1.9999, 2.0002, 1.9999
     - 1.9834, 2.0195, 1.9959, 1.9947, 2.0002, 2.0012, 1.9994, 2.0003
   * - dnl_static_lsb (LSB)
     - 0.0095, 0.0111, 0.0097
     - 0.028, 0.024, 0.034
   * - SNDR (dB)
     - 60.07, 60.34, 59.37
     - 60.25, 60.45, 59.63
   * - Switch settling error at the end of track (LSB)
     - 1.6e-5, 1.7e-5, 0.0018
     - 1.7e-5, 1.7e-5, 0.0019
   * - Plate settling to a quarter LSB at slow (ns)
     - 51.3
     - 50.0
   * - bootstrap_stress pair_max_v at fast and at slow with 1.95 V (V)
     - 1.9534, 1.9664 (with the estimated loads of the first cut)
     - 1.9590, 1.9809

The extracted steps of the small groups depart from 2 by up to 1 %, because their partly used
quads have other neighbours (doc/cdac.md). Each such step is a few LSB, so the departure is a
few hundredths of an LSB, and dnl_static_lsb stays under a third of its 0.1 LSB budget. The
larger gain error comes from the array's own wiring to the substrate, the ring and vref, and
the full scale moves with it.

CPU time of the verification
----------------------------

The long decks were profiled before anything was changed, then each lever was tried on its own
and kept only where the figures held. Every CPU time below is ngspice's user time from
`/usr/bin/time`, and the old and new deck of each pair ran at the same moment on this machine,
each on its own core, from the run folders that `signoff sim` and `signoff run` left at 203c57a
and at 446104f.
ngspice's own statistics come from `rusage all` after the analysis.

Profile
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 12 10 10 8

   * - Deck, corner
     - CPU (s)
     - Accepted points
     - Rejected points
     - Iterations
     - Load (s)
     - Factor (s)
     - Solve (s)
     - New / old
   * - converter_dc deck, tt, old
     - 449.4
     - 77911
     - 20788
     - 338745
     - 324.0
     - 54.8
     - 15.1
     -
   * - converter_dc deck, tt, new
     - 283.1
     - 47591
     - 13994
     - 240960
     - 207.8
     - 35.3
     - 9.8
     - 0.63
   * - converter_dc deck, slow, old
     - 406.3
     - 73937
     - 20367
     - 317453
     - 293.2
     - 49.5
     - 13.7
     -
   * - converter_dc deck, slow, new
     - 280.1
     - 44199
     - 13446
     - 221505
     - 206.1
     - 33.5
     - 9.1
     - 0.69
   * - converter_sine deck, tt, old
     - 777.8
     - 142527
     - 37962
     - 620348
     - 552.5
     - 93.5
     - 26.1
     -
   * - converter_sine deck, tt, new
     - 490.2
     - 87231
     - 25702
     - 442084
     - 352.9
     - 61.5
     - 17.0
     - 0.63
   * - model_steps, tt, old
     - 32.6
     - 9009
     - 1243
     - 30417
     - 22.4
     - 4.0
     - 1.1
     -
   * - model_steps, tt, new
     - 13.3
     - 2585
     - 533
     - 12992
     - 9.1
     - 1.6
     - 0.4
     - 0.41
   * - model_steps, slow, old
     - 38.9
     - 8570
     - 1099
     - 28450
     - 28.7
     - 4.6
     - 1.3
     -
   * - model_steps, slow, new
     - 15.2
     - 2501
     - 412
     - 11843
     - 12.0
     - 2.0
     - 0.5
     - 0.39
   * - comparator_offset, tt, old
     - 33.5
     - 20935
     - 3731
     - 78014
     - 23.0
     - 4.2
     - 1.2
     -
   * - comparator_offset, tt, new
     - 16.6
     - 6634
     - 1837
     - 34387
     - 10.9
     - 2.0
     - 0.6
     - 0.49
   * - comparator_offset, slow, old
     - 27.5
     - 19109
     - 3058
     - 70108
     - 23.1
     - 4.4
     - 1.2
     -
   * - comparator_offset, slow, new
     - 12.6
     - 5948
     - 1493
     - 30305
     - 12.1
     - 2.3
     - 0.7
     - 0.46
   * - comparator_hysteresis, tt, old
     - 111.2
     - 81012
     - 10420
     - 281004
     - 78.0
     - 14.9
     - 3.9
     -
   * - comparator_hysteresis, tt, new
     - 39.5
     - 19863
     - 4884
     - 99111
     - 27.5
     - 5.2
     - 1.4
     - 0.36
   * - comparator_hysteresis, slow, old
     - 107.7
     - 77659
     - 9578
     - 267118
     - 81.3
     - 15.5
     - 4.2
     -
   * - comparator_hysteresis, slow, new
     - 39.5
     - 18596
     - 4319
     - 91781
     - 33.2
     - 6.3
     - 1.6
     - 0.37
   * - noise, tt, old (transients only in the counts)
     - 13.3
     - 11028
     - 0
     - 23024
     - 8.3
     - 1.5
     - 0.4
     -
   * - noise, tt, new
     - 7.7
     - 4028
     - 0
     - 9024
     - 4.4
     - 0.8
     - 0.2
     - 0.58

Device load takes two thirds to three quarters of every deck, and factoring most of the rest. In
the converter decks the co-simulation costs next to nothing: `perf record` on a 6 us cut of the old deck put 85.6 %
of the samples in ngspice, 7.9 % in libm (the device models' exponentials) and 0.16 % in Icarus's
vvp library, the ivlng bridge and XSPICE's digital models together. The kit's standard cells cost
far more than their share of the circuit. On a 15 us cut of the old deck at tt, a second copy of
the 35 kit cells inside the top level (34 buf_2 and the and2_1, outputs left open) added 19.1 s to
43.2 s of device load (44 %). Taking the 11 buf_2 output loads out of the bench took 12.1 s off
54.0 s of device load and 21 % off the CPU time, and taking the 11 data and valid buffers out as
well took 32 % off. Together the kit cells take about 60 % of the device load, about 40 % of the
deck, although 22 of them switch once a conversion. Those two cuts moved the supply current by
only 2 and 3.6 nA. The comparator decks hold no co-simulation, and their kit cells are an and2_1 and
three buf_2, 24 of about 150 devices, whose share was not measured apart.

ngspice cuts trtol from 7 to 1 in any deck that holds XSPICE devices, with a note in the log. In
the converter decks at reltol=1e-4 this made the truncation error the limit around every clock
edge: about 40 points an edge even in the cycles where only the clock buffer switches.

Levers
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 18 22 34

   * - Lever
     - Deck
     - Saving, same run against old
     - Figures, and whether it was kept
   * - `set xtrtol=7`, restoring ngspice's own trtol
     - converter decks
     - 32 % at tt (291 against 427 s, whole converter_dc deck)
     - Every code at tt held, but at slow the +0.5 V input came out 880 against 881 (also with
       xtrtol=5). A reference run at reltol=1e-5, trtol 1 and a 2 ns ceiling gives 881. Not
       kept (doc/failures/converter-trtol-marginal-code.md).
   * - `.option bypass=1`
     - converter decks, comparator_offset
     - 17 % on a three-conversion cut, another 17 % on top of xtrtol=7; 12 % in
       comparator_offset
     - The +0.05 V input at tt came out 548 against 549, and an offset moved by one bisection
       step. Not kept (doc/failures/converter-bypass-code.md).
   * - `set xtrtol=3`, a 20 ns step ceiling in place of 5 ns, inv_1 output loads
     - converter_dc and converter_sine decks
     - 37 % at tt and 31 % at slow (table above)
     - Every code the same at tt and slow, and the 32 sine codes at tt. Kept.
   * - The 20 ns ceiling alone, trtol left at 1
     - converter_dc deck at slow
     - none (395 against 386 s)
     - Same codes. The edges, not the quiet stretches, set the cost at trtol 1.
   * - inv_1 in place of buf_2 as the bench's data and valid loads
     - converter decks
     - the buf_2 loads took 21 % of a cut; an inv_1 has a third of their devices
     - A kit gate input still loads each pin (2.30 fF against 1.73 fF). The supply current
       falls by 7 nA, the loads' own switching. Kept.
   * - `set xtrtol=7` and a 20 ns ceiling
     - model_steps
     - 59 % at tt, 61 % at slow
     - The deck makes no decision, and its steps are settled plate levels: the same to 0.1 uV.
       Kept.
   * - A 5 ns step ceiling, where tstep had set 0.5 ns
     - comparator_offset, comparator_hysteresis
     - 29 % and 42 %
     - Identical hysteresis figures and offsets, but for one bisection step on one of three
       seeds. Kept.
   * - trtol=70 on top of the 5 ns ceiling
     - comparator_offset, comparator_hysteresis
     - 51 to 54 % and 63 to 64 % in all
     - reltol stays 1e-5 for Newton's accuracy, and the truncation error stays ten times
       tighter than ngspice's defaults. Offsets within one bisection step (12.2 uV), trip
       points within 2.3 uV. Kept.
   * - The clock edge of the noise bench at 10 ns in place of 80 ns
     - noise
     - 42 %
     - The circuit sits at its operating point until the edge: identical figures. Kept.
   * - A 0.2 ns ceiling in the noise bench's 20 ps transient
     - noise
     - 80 %
     - The integration time moved by 14 ps and total_mv by 0.6 %. Not kept.

The converter decks stay at about two thirds of their old CPU time. Three recorded attempts
(xtrtol=7, xtrtol=5, bypass) would have cut them further, and each moved a code of an input that
sits within a few hundredths of an LSB of its transition. The one lever left is the 22 kit cells
that switch once a conversion: the 11 data and valid buffers are part of the top level, and
taking them out would change the product, so they stay.

Old and new side by side
~~~~~~~~~~~~~~~~~~~~~~~~

The old figures come from `signoff sim` at 203c57a, the new ones from `signoff run
signoff/sar_adc.toml` at 446104f, whose clean-clone `.ci/run` printed the same values, both on
this machine.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Corner
     - Old
     - New
     - Tolerance
   * - converter_dc transistor codes, 17 inputs
     - tt, slow
     - identical
     - identical
     - identical
   * - converter_dc model codes, 17 inputs
     - tt, slow
     - identical
     - identical
     - identical
   * - converter_sine codes, 32 conversions
     - tt
     - identical
     - identical
     - identical
   * - converter_dc codes in `.ci/run`, 17 inputs
     - fast, slow at 1.4 V, seeds 1 to 3 at slow
     - identical
     - identical
     - identical
   * - vdd current in `.ci/run` (uA)
     - fast, slow at 1.4 V, seeds 1 to 3
     - 19.250, 9.327, 9.501 / 9.393 / 10.438
     - 19.238, 9.321, 9.495 / 9.387 / 10.432
     - 0.1 uA
   * - Lowest top plate in `.ci/run` (mV)
     - fast, slow at 1.4 V, seeds 1 to 3
     - 130.22, 45.74, 38.02 / 35.16 / 30.94
     - 129.90, 45.67, 38.05 / 34.98 / 30.98
     - 0.5 mV
   * - vdd current (uA)
     - tt / slow
     - 14.0776 / 9.8496
     - 14.0703 / 9.8427
     - 0.1 uA
   * - vref current (uA)
     - tt / slow
     - 0.77853 / 0.90879
     - 0.77852 / 0.90883
     - 0.01 uA
   * - First valid strobe (us)
     - tt / slow
     - 10.6265 / 10.6267
     - 10.6265 / 10.6267
     - 1 ns
   * - Lowest top plate (mV)
     - tt / slow
     - 80.61 / 35.94
     - 80.54 / 35.69
     - 0.5 mV
   * - Steps of groups 8 and 0 (mV)
     - tt
     - 346.322 / 1.3557
     - 346.322 / 1.35575
     - 0.05 LSB (68 uV)
   * - Steps of groups 8 and 0 (mV)
     - slow
     - 346.895 / 1.3575
     - 346.895 / 1.3574
     - 0.05 LSB
   * - Dilution, model noise (mV)
     - tt / slow
     - 1.05451, 0.20879 / 1.04609, 0.19232
     - the same
     - 0.001 mV
   * - Nominal offset at 0.25 and 0.6 V (mV)
     - tt / slow
     - -0.0183, -0.0183 / -0.0305, -0.0427
     - the same
     - 0.02 mV
   * - Offsets of seeds 1 to 3 at four common modes (mV)
     - slow
     - 
     - 12 of 15 the same, 3 one bisection step (0.0122) away
     - 0.02 mV
   * - Trip points after either decision (mV)
     - tt / slow
     - hysteresis 0.0336 / 0.0076
     - hysteresis 0.0359 / 0.0084, trip points within 0.0023
     - 0.02 mV
   * - Noise: comparator, latch, total (mV), integration (ns)
     - tt / slow
     - 0.1614, 0.1324, 0.2278, 3.111 / 0.1764, 0.0767, 0.2070, 5.234
     - the same
     - 0.001 mV

Order of the runs
~~~~~~~~~~~~~~~~~

signoff starts the runs row by row, in the order of the configuration with the included locked
rows first, and hands them to free workers. The 90 offset runs therefore go first, then the
converter at three corners, the sine, the model runs and the 40 DNL seeds, the logic, the 1.4 V
run of the stretch row, and only then the project's own rows. The configuration can order only
its own rows, so the three whole-converter mismatch runs now lead them. In `signoff run
signoff/sar_adc.toml` before that change they started 628 to 646 s into the 995 s of the spec
check and set its end.

CPU time by bench of `.ci/run`
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both runs below are `.ci/run` on a clean clone with ../shared beside it and an empty HOME, one
after the other on this machine: 203c57a first, then 446104f. The time of each run is the time
between the first and the last file of its run folder, with eight runs at a time on eight cores,
so it stands for that run's CPU time.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 12 46

   * - Bench
     - Runs
     - CPU-minutes, 203c57a
     - CPU-minutes, 446104f
     - Inside one run, 446104f
   * - converter_dc
     - 7
     - 60.9
     - 36.8
     - transistor deck 276 s at slow (412 s before), then model_steps 16 s, comparator_offset
       12 s, noise 6 s and the model under a second (31, 26 and 11 s before)
   * - model_dnl
     - 40
     - 56.6
     - 30.0
     - model_steps 14 s, comparator_offset 12.5 s, noise 5 s, the model 10.7 s (29, 26, 10 and
       10.5 s before)
   * - comparator_offset
     - 90
     - 40.7
     - 20.1
     - about 13 s (27 s before)
   * - converter_sine
     - 1
     - 13.6
     - 9.3
     - the longest single run: 561 s against 815 s
   * - comparator_hysteresis
     - 3
     - 6.6
     - 2.1
     -
   * - model_sine
     - 3
     - 3.5
     - 1.8
     -
   * - logic_flow
     - 1
     - 2.6
     - 2.3
     -
   * - the rest of signoff/sar_adc.toml's rows
     - 16
     - 2.2
     - 2.0
     - comparator_speed 1.3 minutes, noise 0.3 (0.6 before), the others under a quarter of a
       minute each
   * - spec check of signoff/sar_adc.toml
     - 161
     - 186.6
     - 104.6
     - 56 %
   * - the whole `.ci/run`
     -
     - 196.5 (11792 s)
     - 112.6 (6753 s)
     - 57 %, and 1104 s of wall time against 1974 s (56 %)

The rest of `.ci/run` (the build, pytest, the three planted faults of the converter and the five
drawn-block configurations) took about 10 and 8 CPU-minutes. The same 203c57a took 22219 s of CPU
time and 3803 s of wall time in the clean-clone run that set today's budget, so this machine runs
that commit's CI 1.88 times as fast. On 2 cores the new CI would take about 57 minutes here and
about 106 minutes on that machine.

Review of the drawn blocks
--------------------------

A review of the converter with every leaf drawn brought three repairs and the CPU time of CI,
which the calibration and power stages would otherwise push past what a 2-core machine can run.

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 44

   * - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - CI took 63 minutes and 370 CPU-minutes on 8 cores of a slow machine, and a machine with 2
       cores would take over three hours, before the calibration and power stages add their
       runs.
     - high
     - The long decks were profiled and made cheaper with the same figures (CPU time of the
       verification, above): trtol and step ceilings where the figures held, inv_1 loads on the
       data pins, the noise bench's clock edge at 10 ns, the mismatch runs first among the
       project's rows.
     - `.ci/run` on clean clones, one after the other on this machine: 6753 s of CPU and 1104 s
       of wall time for 446104f against 11792 s and 1974 s for 203c57a (57 and 56 %). The
       comparator decks, model_steps and noise take 36 to 58 % of their old CPU time, the
       converter decks 63 to 69 %, and the longest single run (converter_sine) 69 %. Half is
       missed: three recorded attempts on the converter decks moved a code (doc/failures/
       converter-trtol-marginal-code.md, converter-bypass-code.md). Every code is the same at
       tt and slow, and the other figures within the tolerances above.
   * - signoff prints "met on the schematic" beside the converter's rows, while the README calls
       the same figures extracted.
     - low
     - One sentence beside the README's results table says what extracted means there: every
       project block extracted, the top level's kit cells from their SPICE netlists and its
       wires from the floorplan's estimates, which is why signoff names the run schematic.
     - README, Results. The CI log of `signoff run signoff/sar_adc.toml` names
       sky130_fd_sc_hd__inv_1, inv_2, inv_4, buf_2 and and2_1 as the schematic part.
   * - The crossings of doc/crossings.md were run on schematic leaves.
     - medium
     - Each drawn block's own bench ran once, outside CI, on its extracted netlist at slow and
       at the four crossings (`make crossings-blocks`, benches/crossings_*.toml).
     - Plate settling 50.0, 13.0, 50.0, 33.7 and 19.2 ns against 126 ns; switch settling at most
       0.0019 LSB against 0.1 LSB; the array's own parasitics 0.57 to 0.83 % against 1 %; the
       decoupling 26.4 to 33.2 pF against 20 pF (slow, fast_low_supply, slow_high_supply,
       slow_low_rc, fast_high_rc). Every block works and meets its row at every crossing, so no
       row was added (doc/crossings.md).
   * - The cost of the next stages was not known before they land.
     - medium
     - An estimate from the profile, below, for each new bench of the calibration and power
       stages.
     - About 95 and 20 CPU-minutes on this machine, so CI would grow to about 230 CPU-minutes:
       about 115 minutes on 2 cores here and over three hours on the slower machine. Not
       within 120 minutes on 2 cores as planned.

Cost of the next stages
~~~~~~~~~~~~~~~~~~~~~~~

These are estimates, not runs. Each takes the CPU time of the nearest run of the new CI on this
machine: about 0.26 s a comparator decision in the offset bench, 311 s for a converter_dc run at
slow with its block runs, 43 s for a model_dnl seed, and 276 s for the 91.75 us of the converter
deck, that is 3 s a microsecond.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - New bench or row
     - Runs
     - CPU-minutes
     - Basis of the estimate
   * - Trim step and range, every code, three corners
     - 3
     - 10 to 21
     - 128 codes of 6 to 12 decisions each
   * - Calibration loop on transistors, and its planted fault
     - 6
     - 5
     - about 50 decisions of the comparator with the logic in d_cosim, 16 us each
   * - converter_dc with cal_en high, three mismatch seeds at slow
     - 3
     - 16
     - one converter_dc run each
   * - Residual offset and convergence in the model, 40 seeds at tt and fast
     - 80
     - 57
     - one model_dnl seed each, if the 40 seeds at slow share model_dnl's runs
   * - Power-down current at tt and fast, and its planted fault
     - 4
     - 3
     - about 10 us of the converter each
   * - Wake-up time at three corners
     - 3
     - 4
     - about 25 us of the converter each
   * - Duty-cycled tail in every comparator and converter run
     -
     - 10
     - about 10 % more time points, from the tail's extra edges
   * - Logic power from the logic bench's activity
     - 1
     - 2
     - the flow's power report on a VCD of logic_bench

The 80 model seeds at tt and fast cost the most. Their block runs could share the comparator
and steps of each seed with model_dnl only at slow, so the calibration stage must either find
a cheaper way to give each seed its untrimmed offsets or make room in the budget elsewhere.

Background offset calibration
-----------------------------

The comparator gets a 7-bit current trim (doc/comparator.md, Offset trim), the logic measures
the offset in cycle 15 of every conversion and moves the trim (doc/logic.md), and the model runs
the same logic with each seed's untrimmed offsets and each run's trim steps (doc/model.md). The
figures below come from the clean-clone `.ci/run` of commit 9182f99 unless a row says
otherwise, on the extracted blocks.

Plan cases
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Case
     - What was built
     - Run and what it showed
   * - 11
     - The calibration decision is a decision like any other. In this stage the preamplifier's
       tail runs all the time, and the gates were shorted and cut off from the plates at the
       falling edge of cycle 13, 0.47 us before the calibration clock, at the common mode
       where the conversion ended.
     - calibration_loop, the extracted comparator with the logic in d_cosim and a zero input,
       12 conversions: the search takes the trim from 64 to 96, 80, 72, 68, 66 and 65, and the
       loop then alternates between 64 and 65 at every corner. The largest trip point of the
       two codes is 0.153, 0.128 and 0.140 mV at tt, slow and fast, against 0.3 mV, and the trim is within
       one step of the best code after 6 conversions.
   * - 14
     - The trim steps come from a block run of operating points (trim_steps, about 2 s), so
       every model run takes its own seed's steps at no real cost. The 40-seed figures come
       from model_dnl, whose runs at slow the DNL yield shares, with each seed's untrimmed
       offsets from comparator_offset. The transistors show the loop at each corner and the
       converter on the three mismatch seeds at slow, the latter on five inputs only, since its
       row reads the endpoint fit's offset.
     - The CPU time of `.ci/run` is in the README and below. It exceeds the aim of about 200
       CPU-minutes (see CPU time of the calibration).
   * - 15
     - trim[6:0], a sign and six magnitude bits of single-finger units. The step is at most
       0.27 mV where it is largest and the range at least 8.8 mV where it is smallest. The
       offset over 0.25 to 0.6 V after calibration is held to 1 mV in the model, with the
       trim's own shift with common mode measured by trim_steps at every run.
     - comparator_trim: largest step 0.191, 0.161 and 0.233 mV, range 11.90, 9.99 and 14.61 mV, smallest step 0.965, 0.930 and 0.966 of
       the mean (tt, slow, fast). model_dnl over 40 seeds at each corner: largest offset over
       the common-mode range after calibration 0.27, 0.43 and 0.26 mV, against 6.56, 7.31 and 6.72 mV
       untrimmed.

Cases found while building
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 26 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - NMOS trim switches at the diode voltage kept under 0.1 V of overdrive at 1.5 V and cut
       the trim current off above eight units.
     - high
     - PMOS switches with active-low gates from seven minimum inverters.
     - doc/failures/comparator-trim-nmos-switches.md
   * - lvt switches of 0.35 um leaked into the middle code: 0.16 mV at tt and 4.9 mV at fast.
     - high
     - pfet_01v8 switches of 0.42/1 um.
     - doc/failures/comparator-trim-switch-leakage.md
   * - Bits drawn as one device of many fingers carried 4 to 14 % more or less current a
       finger than the lone unit, so the major carry stepped 1.5 mean steps at slow.
     - high
     - Every bit of the same single-finger unit, m in the schematic and 63 islands in the
       layout.
     - doc/failures/comparator-trim-finger-ratio.md; smallest step 0.93 of the mean, extracted
   * - Icarus behind d_cosim stalls on an output port wider than 32 bits, and one ngspice
       process hosts only one Icarus simulation.
     - high
     - Two output ports on the wrapper, 28 and 11 bits.
     - doc/failures/converter-cosim-output-width.md
   * - A floor() step in the trim benches' code sources failed dynamic gmin stepping at fast
       with a mismatch seed, which voided the model run.
     - medium
     - The code sources are read half a code away from each step.
     - doc/failures/trim-bench-floor-convergence.md
   * - The first calibration logic added through a signed 8-bit adder and doubled the logic's
       power at the timer's default activity.
     - medium
     - The search sets magnitude bits directly and tracking steps the magnitude alone.
     - doc/failures/logic-calibration-trim-adder.md
   * - With the comparator's noise above a trim step, noise walks the trim out of the band of
       one step around the best code 12 to 15 times in 1000 conversions at any threshold, so a
       settled trim cannot be defined as one that never leaves the band.
     - medium
     - Convergence counts the conversions to the first trim within one step after the
       search. The residual offset is the mean trip point over the settled conversions, and
       the largest trip point of the codes visited stands beside it.
     - model_dnl: convergence 6 to 12 conversions, mean residual under 0.006 mV,
       largest 0.34 to 0.78 mV, trim within one step in 93 to 99 % of the settled
       conversions.
   * - With the trim drawn, model_edge_lsb at fast came out at 0.25 LSB, on its limit (0.20
       before), and the offset rows' 30 seeds give a sigma of 2.34 to 3.06 mV against 1.82 to
       1.95 mV before.
     - medium
     - Not fixed. Both rows are met, the edge with no margin. The seeds now draw their mismatch
       over a longer device list, so the offset samples differ. 16 seeds at fast on the
       schematic gave 2.79 mV with the trim and 2.51 mV with it removed, which does not settle
       whether the trim adds offset variance.
     - doc/comparator.md, Open items; doc/model.md, Results
   * - The trim's 63 units and their switches add 85 devices to the extracted comparator
       (182 in all). comparator_offset at tt took 31 s against 16.6 s before the trim.
     - medium
     - Not fixed: the binary ratio needs identical single-finger units (see above). A MOS
       current divider (M-2M ladder) could give a binary ratio from identical units with
       about a fifth of the devices. It was not tried.
     - CPU time of the calibration, below.

CPU time of the calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: CPU time by bench of the clean-clone `.ci/run` of 21f08ef (signoff/sar_adc.toml, from the run folders' file times)
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Bench
     - Runs
     - CPU-minutes
     - Median run (s)
     - Before the calibration (s)
   * - model_dnl
     - 120
     - 165.6
     - 82
     - 43 (40 runs)
   * - converter_dc (7 uncalibrated, 3 calibrated)
     - 10
     - 85.5
     - 557
     - 311
   * - comparator_offset
     - 90
     - 36.0
     - 23
     - 13
   * - converter_sine
     - 1
     - 23.9
     - 1436
     - 561
   * - calibration_loop (and 3 more runs under its fault)
     - 3
     - 6.4
     - 131
     -
   * - comparator_hysteresis
     - 3
     - 3.7
     - 74
     - 44
   * - model_sine
     - 3
     - 2.9
     - 59
     -
   * - comparator_speed
     - 1
     - 2.2
     - 130
     -
   * - comparator_trim
     - 3
     - 1.4
     - 28
     -

The whole `.ci/run` took 2941 s of wall time and 20559 s of CPU time on 8 cores, against 1104 s
and 6753 s for 446104f (the run of 9182f99, with other runs beside it, took 3373 s and
23818 s). Run times here are wall times of runs that shared 8 cores with seven
others, so they include some contention. The machine is as fast as the one of 446104f:
comparator_offset at tt took 15.3 s for e306414 and 24.9 s for this commit, side by side.

Two causes share the rise. The calibration's own runs (80 model seeds at tt and fast, three
calibrated converter runs, the loop and its fault) take about 150 CPU-minutes. The trim adds 85
devices to the extracted comparator, 63 of them single-finger units, and every run that holds
the comparator became 1.6 to 2 times slower: tying the trim's high-impedance nodes to the rails
in a scratch copy of the extracted netlist saved only 8 % of comparator_offset's time, so the
cost is the devices' evaluation, not their numerics. The calibrated converter runs are slower a
conversion than the uncalibrated ones, since the cycle-15 decision is made on a residual of a
fraction of a trim step and the latch regenerates from it slowly.

The CI misses the aim of 45 minutes and about 200 CPU-minutes, and on 2 cores it would exceed
120 minutes, so the figure stands in signoff/pending. The next lever is a trim of fewer devices:
a MOS current divider could give binary currents from a handful of identical units. It was not
tried.

Power-down and the duty-cycled preamplifier
-------------------------------------------

The preamplifier's tail now runs only around each decision (doc/comparator.md, Duty-cycled
tail), the logic gates the clocks of every register group that changes only in some cycles
(doc/logic.md, Clocks), and pd stops the clock at the converter's input, turns off the bias and
the tail and holds the logic with the trim kept (doc/bias.md and doc/logic.md, Power-down). The
logic's power now comes from the activity of logic_bench on its routed netlist. The figures
below are from the clean-clone `.ci/run` of bc29958 on the extracted blocks unless a row
says otherwise.

Plan cases
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Case
     - What was built
     - Run and what it showed
   * - 11
     - comp_enable is the preamplifier's window. The logic raises it at the falling edge of
       cycle 14 when calibration is on, 156 ns before the cycle-15 clock, exactly as at the
       falling edge of cycle 3 before the first conversion decision, so the calibration decision
       sees a tail that has run for the same time as any other.
     - calibration_loop, the extracted comparator with the duty-cycled tail and the logic in
       d_cosim, zero input, 12 conversions: the search takes the trim from the middle code to within one
       step of it in 6 conversions at every corner, and the largest trip point of the settled
       codes is 0.153, 0.128 and 0.165 mV at tt, slow and fast against 0.3 mV (0.153, 0.128 and
       0.140 mV with the tail always on).
   * - 12
     - The tail runs from each falling edge until the latch completes (11 windows of about 165
       ns in a conversion with calibration on), and six kit clock gates leave the registers
       clocked only in the cycles where they change. The supply row adds the routed logic's
       power at its own bench's activity to the transistors' current.
     - power_supply at tt, conversions 7 and 8 after reset with calibration on: 8.53 uA from vdd on the extracted blocks (comparator with its 1 uA
       reference 7.63, bias core 0.61, switches, buffers and clock gates 0.29) plus the routed
       logic's 4.34 uW at the typical view over 1.8 V (2.41 uA) is 10.94 uA against 11 uA. The
       comparator's current over a conversion is plotted in the datasheet (Power and
       power-down), and the tail's window against the clock at slow is read from the waveform
       in doc/comparator.md (Duty-cycled tail): 7.7 uA 5 ns after the falling edge, 7.2 uA at
       the rising edge, 2.3 uA 9 ns after it while the latch decides and 0.01 uA 24 ns after
       it, and off until the next falling edge.
   * - 13
     - pd stops clk in a kit gate (and2b_1) at the input, so no flop, clock gate or clock
       buffer toggles; the bias's core, output and start-up stack are switched off and ibias is
       held at vdd; the logic clears sample, connect, comp_enable, the plates and valid at once
       and keeps the trim.
     - power_down, pd raised after the first valid code with clk running at 3.2 MHz and the
       current read over the last 2 us of 6.06 us: 0.0051 uA at tt (vdd 0.0043, vref 0.00002, the logic's leakage
       0.0008) against 0.1 uA, 0.0072 uA at slow and 0.131 uA at fast (reported). The first
       valid code comes 9.97 us after pd falls at every corner, against 20 us at slow, and
       equals the code of the same input before pd rose (585 at tt and slow, 586 at fast). The
       planted fault that leaves the start-up stack on in power-down is caught by
       powerdown_current.

Cases found while building
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 26 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The routed logic's 43 delay cells, counted as hold buffers, were the stock flow's port
       buffers on 4 inputs and 39 outputs; hold repair had found no violation.
     - medium
     - Port buffering is off, and the comparator inputs' early bound is 1 ns, under half of the
       fastest extracted decision (2.34 ns at fast).
     - logic_flow: no clkdlybuf4s50 left, three dlygate4sd3 on real paths from ungated into
       gated registers, hold slack 0.093 ns (doc/failures/logic-port-delay-buffers.md).
   * - A clock tree below every clock gate took 6.8 uW at the typical view, more than the
       registers that the gates spared.
     - high
     - CTS works on clk only, one kit clock buffer in the RTL is the root, and each gate drives
       its own registers.
     - logic_power.sh typical: 11.47 uW with the first gated clocks, 4.34 uW now
       (doc/failures/logic-clock-tree-power.md, doc/logic.md Power steps).
   * - The first activity run annotated only the logic's ports, and OpenSTA filled the rest with
       its default activity.
     - high
     - The activity comes from logic_bench on the routed netlist with the kit's Verilog models,
       and logic_power.sh fails below nine annotated pins in ten.
     - Every pin annotated at each view (doc/failures/logic-activity-ports-only.md).
   * - With the start-up stack opened at its top, its inner nodes discharged in power-down and
       the wake-up took 2.46 us at slow on the schematic.
     - medium
     - xpd_stack opens the stack at its foot, so the stack stays charged.
     - bias_startup: wake_us 0.11, 0.325 and 0.075 us at tt, slow and fast, extracted
       (doc/failures/bias-stack-switch-at-vdd.md).
   * - In power-down the bias's pmos_gate and the comparator's ibias floated and charged through
       their diodes, so the current fell only as 1/t.
     - medium
     - xpd_core_p holds pmos_gate and xpd_output holds ibias at vdd in power-down.
     - power_down at fast: the comparator's share fell from 0.132 to 0.120 uA. What is left is
       leakage of the comparator's minimum-length devices at 70 C, 127 to 155 nA in an
       operating point of the comparator alone (doc/failures/bias-powerdown-floating-ibias.md).
   * - The hysteresis at slow fell to 0.0023 mV with the tail off between decisions, and signoff
       read so small a figure as one without its unit prefix.
     - low
     - The bench names hysteresis_mv in as_printed.
     - comparator_hysteresis: 0.0206, 0.0023 and 0.0458 mV at tt, slow and fast against 0.14 mV (0.038, 0.010
       and 0.064 mV with the tail always on).
   * - The headroom bench read the tail's margin at the pair's common source, which is now on
       the far side of the tail switch.
     - medium
     - The tail replica takes the mirror's own drain (tail_drain).
     - comparator_headroom at slow: 144.8 mV against 159 mV at the common source, limit 100 mV.
   * - The noise bench integrated the preamplifier's output noise at steady state, while the
       tail runs only from half a period before the decision.
     - low
     - The output density is weighted by the response of a single pole switched on at the
       falling edge, |1 - exp(-T (2 pi fp + j 2 pi f))|^2 with T half a period plus the latch's
       integration time.
     - noise: total_mv 0.227, 0.206 and 0.287 mV at tt, slow and fast; the comparator's part is
       0.1609, 0.1758 and 0.1629 mV against 0.1607, 0.1755 and 0.1627 mV at steady state, since
       the preamplifier's pole (above 10 MHz) settles well within the 159 ns.
   * - The kickback-cancelling devices on clk_b, 48 um2 of gate, take about 1.6 uA of the
       comparator's current in a conversion, and the extracted comparator draws 0.8 uA more than
       its schematic.
     - medium
     - Left as drawn: the pair margin at fast and 1.5 V is 60.5 mV against 50, so
       smaller devices would cost headroom. The supply row is met with little room.
     - power_supply: comparator 7.63 uA with its 1 uA reference (extracted), 6.81 uA on the
       schematic.
   * - The reference current was given without its inputs.
     - low
     - The datasheet and README name converter_dc's 17 DC inputs and the dependence on codes.
     - converter_dc 0.78 uA at tt; power_supply 0.90 uA at one 0.1 V input.

Supply current, three records
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

supply_current_total was run three times on the way, each with power_supply at tt:

1. The first cut of the tail switch and of the gated clocks (three clock gates and a clock
   tree), schematic blocks: 14.02 uA, of which the logic 6.37 uA.
2. The logic with the code register dropped, six clock gates on one root buffer and a Gray-code
   counter, extracted blocks: 11.29 uA, of which the logic 2.76 uA and the comparator 7.63 uA.
3. The plates cleared asynchronously and the synchronisers on gated clocks: 10.94 uA, of which
   the logic 2.41 uA (the run of bc29958 gives 10.94 uA).

Before this stage the converter took 14.0 uA on transistors plus 6.8 to 10.4 uA for the logic at
the timer's default activity.

CPU time of the power stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run times of the sign-off benches in the `.ci/run` of bc29958, from the run folders (the wall time
of each run, with seven others beside it on 8 cores), against the run of 21f08ef:

.. list-table::
   :header-rows: 1
   :widths: 40 10 16 17 17

   * - Bench
     - Runs
     - Total (minutes)
     - Median now (s)
     - Median before (s)
   * - model_dnl (40 seeds at each corner)
     - 120
     - 206.0
     - 103
     - 82
   * - converter_dc (7 uncalibrated, 3 calibrated)
     - 10
     - 89.2
     - 546
     - 557
   * - comparator_offset
     - 90
     - 44.2
     - 28
     - 23
   * - converter_sine
     - 1
     - 23.5
     - 1412
     - 1436
   * - power_down (new)
     - 3
     - 9.2
     - 174
     -
   * - calibration_loop
     - 3
     - 7.9
     - 157
     - 131
   * - power_supply (new)
     - 1
     - 5.5
     - 330
     -
   * - comparator_hysteresis
     - 3
     - 4.6
     - 88
     - 74

The whole `.ci/run` took 3872 s of wall time and 25083 s of CPU time, against 2941 s and 20559 s
for 21f08ef; its last 12 minutes overlapped the next clean-clone run. The logic's flow moved from
the logic_flow bench into `make flow` at the same cost (about 2 minutes). Every bench that holds
the comparator runs about a quarter longer, since the tail now switches on and off each period
and the solver takes more steps around each edge. The aim of 45 minutes and about 200
CPU-minutes is missed by more than before and stays in signoff/pending.
