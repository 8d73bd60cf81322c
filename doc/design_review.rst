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
