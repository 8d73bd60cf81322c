# Real-number model

model/sar_adc_model.sv is the converter in real-number SystemVerilog around the synthesised logic. It instantiates rtl/sar_logic.sv unchanged and replaces the analog blocks by three equations, whose parameters come from block runs of the transistor netlists at the same corner and mismatch seed. Icarus runs it. Three command benches use it: converter_dc compares its codes with the transistors', model_sine gives the SNDR, and model_dnl gives the DNL yield.

## Equations

At the falling edge of sample each top plate holds its input plus kT/C noise:

    held_p = vinp + sqrt(kT / Ca) * x,   held_n = vinn + sqrt(kT / Ca) * y

While the logic holds down_p[i] high, group i of side p is on vss and its top plate has fallen by that group's measured step:

    top_p = held_p - sum_i down_p[i] * step_p[i]

At each rising clock edge while comp_enable and connect are high, the comparator decides

    comp_p = [ top_p - top_n - D * (Vos(vcm) + Vtrim(trim, vcm) + noise * z) > 0 ],   vcm = (top_p + top_n) / 2

and holds the result until the next decision, like the SR latch. x, y and z are unit Gaussian draws from a seeded generator. Vos is linear between the offsets at 0.25, 0.35, 0.45 and 0.6 V common mode and flat beyond them. The trim moves the trip point by

    Vtrim(trim, vcm) = (trim[6] ? 1 : -trim_negative) * sum_k trim[k] * trim_step_k * scale(vcm)

where scale is 1 at 0.25 V, trim_cm035, trim_cm045 and trim_cm060 at the other three common modes, and interpolated like Vos.

In cycle 15 with calibration on, comp_enable is high while connect is low. The gates are then shorted and cut off from the plates, so the decision sees the trimmed offset alone:

    comp_p = [ -(Vos(vg) + Vtrim(trim, vg) + noise * z) > 0 ]

vg is the top plates' common mode when connect fell, about 0.25 V after a conversion from 0.6 V. No dilution applies here, because the gates are not on the plates. With cal_en low the logic gives no comparator clock in cycle 15 and the trim stays at its middle code, so the model draws the same noise sequence and gives the same codes as before the calibration was added.

The steps are measured with the comparator gates cut off, as they are while sample is high. The gates join the plates only after sampling, so the differential signal and every later step are shrunk alike by (Ca + Cp)/(Ca + Cp + Cg). The model keeps the undiluted plate voltages and moves the dilution to the comparator side instead, where the gate-referred offset and noise count D = (Ca + Cp + Cg)/(Ca + Cp) times. Mixing a diluted step with an undiluted sample would put the full scale 39 LSB away at 0.5 V.

## Parameters and their block runs

| Parameter | Block run | How it is measured |
|---|---|---|
| step_p_0 to 8, step_n_0 to 8 | benches/model_steps.sp | the whole converter with a sequencer in the logic's place (benches/model_steps_sequencer.sv): two holds with connect low, each taking groups 8 to 0 down one a cycle on alternate sides (even groups on p in the first, on n in the second), each step read 10 ns before the next edge |
| dilution | benches/model_steps.sp | after the first hold, connect high and group 6 of side n down alone: its step with the gates cut off over the differential step with them connected, at about 0.25 V common mode |
| offset_cm025 to offset_cm060 | benches/comparator_offset.sp | bisection of the trip point in 12 decisions at each common mode |
| noise_rms | benches/noise.sp | comparator_mv and latch_mv at the gates, root sum of squares, .noise estimate |
| trim_step_0 to 5 | benches/trim_steps.sp | at 0.25 V, the shift of the preamplifier's balance point when magnitude bit k alone is set with the sign high, against the middle code |
| trim_negative | benches/trim_steps.sp | the shift at code 63, negated, over that at code 127 |
| trim_cm035, trim_cm045, trim_cm060 | benches/trim_steps.sp | the span from code 63 to code 127 at that common mode over the span at 0.25 V |
| array_c | benches/noise.sp | Ca of one side from an AC run; Cp (about 0.5 %) is left out, so kT/C is overstated by that much |
| temperature | the corner | from signoff |

Each model bench first runs the four decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at its own corner and seed, in its own run folder, and writes model_parameters.txt there. Nothing is cached or shared between runs. sarmeas/model.py then compiles the model with Icarus and runs model/model_bench.sv, which converts a list of inputs and writes one code a line. Line k of the inputs is converted until the converter gives its k-th valid code, so the conversions without valid (the first after reset, and the six of the trim search with +cal_en=1) repeat their line. With +trims=FILE the bench also writes "valid trim" for every conversion from reset, at its data load in cycle 14, with the trim code (0 to 127) that its decisions used. Each bench prints the main parameters beside its figures (model_step8_mv, model_step0_mv, model_offset_low_cm_mv, model_offset_high_cm_mv, model_trim_step0_mv, model_trim_range_mv, model_dilution, model_noise_mv, model_array_pf).

### Mismatch follows instance order

ngspice draws the kit's mismatch parameters as it expands the netlist, one instance after another from one seeded generator. A three-capacitor deck showed it: adding one capacitor ahead of two others changed their values, adding it behind them did not. The comparator, the bias block and both arrays are therefore the first four instances of cells/sar_adc.sp and of benches/comparator_offset.sp, and benches/model_steps.sp holds the whole converter. Under one seed the model's block runs then see exactly the comparator and capacitors of the converter_dc run. In the CI run at slow, seed 2 (offset -1.64 mV) puts the transistors' code at 0 V at 513, one above the nominal 512, and the model gives 513 as well.

## Benches

| Bench | Runs | Inputs | Prints |
|---|---|---|---|
| converter_dc | tt, slow, fast, slow at 1.4 V, 3 mismatch seeds at slow; the 3 seeds again with cal_en high | the 17 DC inputs of the transistor run (5 with cal_en high), with calibration as in the transistor run | model_difference_lsb, the largest code difference to the transistors; model_trim and transistor_trim with calibration on |
| model_sine | tt, slow, fast | 4096 conversions of a coherent sine, 67 cycles, -0.5 dB of the full scale measured from that corner's steps, calibration on | sndr_db, enob, sfdr_db, full_scale_v, amplitude_v |
| model_dnl | 40 mismatch seeds at tt, slow and fast | a ramp of 36000 conversions from 2 % below to 2 % above full scale, about 34 hits a code, calibration on | dnl_ok, dnl_max_lsb, inl_max_lsb, missing_codes; residual_offset_mv, residual_peak_mv, calibrated_offset_range_mv, untrimmed_offset_range_mv, calibration_conversions, settled_within_pct |

The full scale is 1024 times the smallest step, taken from every step: the sum of steps 0 to 8 plus step 0, on both sides. The spectrum (sarmeas/spectrum.py) needs no window because the record is coherent. It fails on a missing or truncated record and on a record that leaks. The ramp histogram (sarmeas/histogram.py) leaves the end codes out, removes the straight line through the INL's ends, and fails below 32 hits a code.

## Results

Figures from the model come from `signoff run signoff/sar_adc.toml` as `.ci/run` makes it on a clean clone of 9182f99, with every leaf block extracted and the calibration on except in the uncalibrated converter_dc runs.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| model_difference_lsb on the 17 DC inputs | 1 | 1 | 1 | 1 |
| Same, 3 mismatch seeds at slow | | 1, 1, 1 | | 1 |
| model_edge_lsb, the noiseless model's input shift | 0 | 0 (0.05 on the seeds) | 0.25 | 0.25 |
| sndr_db, 4096 points | 59.83 | 60.16 | 59.03 | 58 |
| enob / sfdr_db | 9.65 / 83.3 | 9.70 / 84.7 | 9.51 / 82.3 | |
| full_scale_v from the steps | 1.3853 | 1.3876 | 1.3825 | |
| dnl_ok, 40 seeds | 40 of 40 | 40 of 40 | 40 of 40 | 38 of 40 at slow |
| Worst dnl_max_lsb / inl_max_lsb of the 40 | 0.42 / 0.42 | 0.42 / 0.40 | 0.48 / 0.53 | |
| residual_offset_mv, largest of 40 | 0.0037 | 0.0048 | 0.0058 | 0.3 |
| residual_peak_mv, range over 40 | 0.36 to 0.65 | 0.34 to 0.55 | 0.47 to 0.78 | |
| calibrated_offset_range_mv, largest of 40 (untrimmed) | 0.27 (6.56) | 0.43 (7.31) | 0.26 (6.72) | 1 |
| calibration_conversions, range over 40 | 6 to 10 | 6 to 12 | 6 to 10 | 16 |
| settled_within_pct, range over 40 | 93.1 to 99.0 | 93.8 to 98.9 | 94.3 to 99.2 | |

The calibrated SNDR is 0.3 to 0.6 dB below the uncalibrated model's of 446104f, because the trim walks one or two steps around the best code with the comparator's noise. The residual is the mean trip point over the conversions from the 17th on, so it averages that walk, and residual_peak_mv gives the largest trip point of the codes visited. With cal_en high on the three mismatch seeds at slow, the model's trim after the last conversion equals the transistors' (19, -7 and -27 steps), and both give an offset error of 0 LSB.

model_edge_lsb at fast came out at its limit of 0.25 LSB (0.20 before the trim was added), so one fast input now needs a quarter LSB of input shift for the noiseless model to give the transistors' code.

The planted fault tests/faults/cdac_msb_group_one_unit_short.patch gives group 8 255 units in the generator. The measured steps carry it into the model and SNDR falls to 55.88, 55.95 and 55.60 dB at tt, slow and fast (SFDR 61.2 dB), so the sndr row fails.

## Longer records

`make model-long` runs two records that are too long for CI, both on the model with parameters from their own block runs.

| Record | Command | Result |
|---|---|---|
| Sine of 16384 points, 269 cycles, -0.5 dBFS, tt / slow / fast | `signoff sim benches/design_runs.toml model_sine_long --corner tt,slow,fast` | SNDR 60.28 / 60.45 / 59.69 dB, ENOB 9.72 / 9.75 / 9.62, SFDR 86.4 / 85.7 / 88.2 dB |
| DNL over 100 other seeds at slow (`--seed 2`) | `signoff sim signoff/sar_adc.toml model_dnl --corner slow --samples 100 --seed 2` | dnl_ok in 100 of 100 seeds; dnl_max_lsb 0.19 to 0.36, inl_max_lsb 0.16 to 0.33, no missing code; the comparator offsets of this draw have a sigma of 2.11 and 2.19 mV at 0.25 and 0.6 V |

Both were run after the last change to the steps deck. An earlier 100-seed DNL run lost 24 seeds to the noise bench (doc/failures/noise-integration-under-mismatch.md). The long spectrum agrees with the 4096-point one within 0.02 dB, and its lower floor per bin shows no spur within 85 dB of the signal.

## Limits

- The steps are measured once, from the common mode, and held constant. Junction capacitance on the top plates varies with voltage, and the transistor codes carry that while the model does not.
- The sampling switch is ideal in the model. Its charge injection and gain error stay in the transistor runs, and model_difference_lsb is the check on them.
- The noise is an estimate from .noise at the corner, because ngspice devices are silent in transient.
- kT/C noise uses Ca alone, so it is overstated by the share of Cp.
- The dilution is measured once, at about 0.25 V common mode with the latch in reset, and held for every decision. It scales only the offset and the noise, so a few per cent of change across common mode moves a decision by a few microvolts.
