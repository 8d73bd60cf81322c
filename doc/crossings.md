# Crossings

The three corners of CI pair slow process with low supply and cold, and fast process with high supply and hot. We ran each block's shortest bench once more at the crossings that the specification's ranges allow, with the comparator and the bias block drawn and extracted and every other block on its schematic. Slow and cold (ss, 1.5 V, 0 C) is the slow corner of every CI run, so its column comes from `signoff run signoff/sar_adc.toml`. The other four come from `make crossings`, which runs `signoff sim benches/design_runs.toml` on the benches below at the corners that benches/design_runs.toml adds:

| Crossing | Process | vdd (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| fast_low_supply | ff | 1.5 | 70 | low |
| slow_high_supply | ss | 1.95 | 0 | high |
| slow_low_rc | ss | 1.5 | 0 | low |
| fast_high_rc | ff | 1.95 | 70 | high |

## Results

| Block | Figure | slow | fast_low_supply | slow_high_supply | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|---|---|
| Bias | bias_startup.start_us | 5.32 | 2.46 | 1.35 | 5.32 | 0.90 | 10 |
| Bias | bias_startup.ibias_ua | 0.747 | 1.171 | 0.834 | 1.004 | 0.955 | |
| Comparator | comparator_speed.decision_ns | 7.20 | 4.48 | 3.59 | 7.41 | 3.10 | 30 |
| Comparator | comparator_headroom.tail_margin_mv | 159 | 339 | 520 | 139 | 731 | 100 at slow |
| Comparator | comparator_headroom.pair_margin_mv | 300 | **59.6** | 361 | 280 | 143 | 100 at slow |
| Comparator | comparator_hysteresis.hysteresis_mv | 0.008 | 0.042 | 0.024 | 0.008 | 0.074 | 0.14 |
| Comparator | noise.total_mv | 0.208 | 0.256 | 0.217 | 0.208 | 0.314 | 0.48 (0.43 for SNDR) |
| Sampling switch | bootstrap_stress.pair_max_v | 1.576 | 1.516 | **1.966** | 1.631 | **1.964** | 1.95 at 1.95 V |
| Sampling switch | bootstrap_stress.steady_pair_max_v | 1.502 | 1.500 | **1.956** | 1.501 | **1.959** | |
| Sampling switch | bootstrap_stress.settle_error_mv | 0.00004 | 0.0032 | 0.00005 | 0.00004 | 0.0052 | 0.137 |
| Sampling switch | bootstrap_stress.droop_mv | 0.0048 | 0.019 | 0.0063 | 0.0061 | 0.021 | 0.137 |
| CDAC and wiring | top_plate.cp_pct | 0.40 | 0.57 | 0.40 | 0.60 | 0.38 | 4 |
| Converter | converter_dc.code_error_lsb | 0.50 | 0.65 | 0.81 | 0.58 | 0.58 | 3 |
| Converter | converter_dc.top_plate_min_mv | 38.9 | 173 | **17.5** | 70.7 | 118 | 0 (our bound) |
| Converter | converter_dc.vdd_current_ua | 9.8 | 16.1 | 12.4 | 12.7 | 15.5 | |

`make crossings` also ran converter_dc at 1.4 V at every crossing, because the stretch row of low-supply conversion sets that supply: the code error stayed at or below 0.81 LSB. The slow column of bootstrap_stress comes from `signoff sim signoff/sar_adc.toml bootstrap_stress --corner slow`, since the CI row of that bench runs at 1.95 V only.

## What the crossings showed

- **Pair headroom at fast process with a 1.5 V supply.** The pair keeps 59.6 mV beyond saturation at 0.25 V common mode, against the 100 mV that the specification sets at slow. The lower supply takes body effect off the pair, whose well is on vdd. The pair still works there: `signoff sim signoff/sar_adc.toml comparator_offset --corner fast --at vdd=1.5 --samples 10` gave a largest offset change with common mode of 0.159 mV over 10 seeds, against 1 mV. We keep the case as a project row (headroom_pair_low_supply, at least 50 mV at fast with vdd at 1.5 V) rather than move the load, which would lower the preamplifier gain at every other corner.
- **Sampling-switch stress at 1.95 V with slow process or high R and C.** pair_max_v reaches 1.966 V at slow with 1.95 V and 1.964 V at fast with high R and C, and the steady figure is 1.956 to 1.959 V, so the crossing is worse than the fast corner (1.9534 V). The stress row already stands open in signoff/pending with its attempts (doc/failures/bootstrap-edge-overshoot.md and the notes beside it). The row now also runs at slow with vdd at 1.95 V, so CI prints the worst crossing.
- **Top plates near ground.** The lowest top plate during conversion is 17.5 mV at slow with 1.95 V, where the kit inverters pull the switched plates down fastest while the lvt pull-ups hold the others on vref most weakly, as expected. It stays above 0 V, so no n+ junction on a top plate (sampling device, comparator input switch) is forward-biased at any corner or crossing. The project row top_plate_low holds it above 0 V at the three CI corners.

Every other figure stays within its limit at every crossing.
