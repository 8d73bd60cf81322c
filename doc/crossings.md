# Crossings

The three corners of CI pair slow process with low supply and cold, and fast process with high supply and hot. We ran short benches once more at the crossings that the specification's ranges allow, first on the converter before most leaves were drawn and then on each drawn block's own bench. Slow and cold (ss, 1.5 V, 0 C) is the slow corner of every CI run. The other four crossings are these corners, as benches/design_runs.toml defines them:

| Crossing | Process | vdd (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| fast_low_supply | ff | 1.5 | 70 | low |
| slow_high_supply | ss | 1.95 | 0 | high |
| slow_low_rc | ss | 1.5 | 0 | low |
| fast_high_rc | ff | 1.95 | 70 | high |

## Drawn blocks

Each drawn leaf block with a configuration of kind analog was run on its own bench at slow and at the four crossings, on its extracted netlist. benches/crossings_<block>.toml includes the block's configuration and adds the crossing corners, and `make crossings-blocks` runs the four benches one after the other, for example:

    signoff sim benches/crossings_plate_drivers.toml plate_settling \
        --corner fast_low_supply,slow_high_supply,slow_low_rc,fast_high_rc,slow --samples 0 -j 2

The comparator and the bias block are left out here, because the converter runs below already had them drawn and extracted. Every figure below comes from the extracted (drawn) block:

| Block | Figure | slow | fast_low_supply | slow_high_supply | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|---|---|
| Plate drivers | plate_settling.settle_ns | 50.0 | 13.0 | 50.0 | 33.7 | 19.2 | 126 |
| Sampling switch | bootstrap_settling.settling_lsb | 1.7e-5 | 0.00097 | 1.5e-5 | 1.7e-5 | 0.0019 | 0.1 |
| Capacitor array | cdac_top_plate.cp_pct | 0.57 | 0.83 | 0.57 | 0.83 | 0.57 | 1 |
| Reference decoupling | vref_decap.capacitance_pf | 33.2 | 26.4 | 33.2 | 26.4 | 33.2 | at least 20 |

Every figure meets its limit at every crossing, and every block worked at each of them. The slow column repeats the slow figures of the blocks' own sign-off runs.

- **Plate drivers.** The return of the 128-unit plate (b7) to vref through its lvt pull-up sets the figure at every corner. That pull-up sees vref as its gate drive whatever the supply, and a higher supply speeds only the pull-downs, so slow with 1.95 V gives the same 50.0 ns as slow. Low R and C at slow process takes it down to 33.7 ns.
- **Sampling switch.** The worst error is 0.0019 LSB at fast process with high R and C, the same as at the fast corner and some fifty times below the limit.
- **Capacitor array and reference decoupling.** Both hold only MIM capacitors and their wiring, so the figures follow the capacitor corner alone. Process, temperature and supply leave them unchanged, and the crossings repeat the slow and fast figures.

## Converter benches on schematic leaves

These runs were made before the sampling switch, the capacitor arrays, the plate drivers and the reference decoupling were drawn. Only the comparator and the bias block were extracted, and every other block was on its schematic. The converter benches have not been repeated with the drawn blocks. The slow column comes from `signoff run signoff/sar_adc.toml` of that time. The other four come from `make crossings`, which runs `signoff sim benches/design_runs.toml` on the benches below at the crossing corners.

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

### What the converter crossings showed

- **Pair headroom at fast process with a 1.5 V supply.** The pair keeps 59.6 mV beyond saturation at 0.25 V common mode, against the 100 mV that the specification sets at slow. The lower supply takes body effect off the pair, whose well is on vdd. The pair still works there: `signoff sim signoff/sar_adc.toml comparator_offset --corner fast --at vdd=1.5 --samples 10` gave a largest offset change with common mode of 0.159 mV over 10 seeds, against 1 mV. We keep the case as a project row (headroom_pair_low_supply, at least 50 mV at fast with vdd at 1.5 V) rather than move the load, which would lower the preamplifier gain at every other corner.
- **Sampling-switch stress at 1.95 V with slow process or high R and C.** pair_max_v reaches 1.966 V at slow with 1.95 V and 1.964 V at fast with high R and C, and the steady figure is 1.956 to 1.959 V, so the crossing is worse than the fast corner (1.9534 V). The stress row already stands open in signoff/pending with its attempts (doc/failures/bootstrap-edge-overshoot.md and the notes beside it). The row now also runs at slow with vdd at 1.95 V, so CI prints the worst crossing.
- **Top plates near ground.** The lowest top plate during conversion is 17.5 mV at slow with 1.95 V, where the kit inverters pull the switched plates down fastest while the lvt pull-ups hold the others on vref most weakly, as expected. It stays above 0 V, so no n+ junction on a top plate (sampling device, comparator input switch) is forward-biased at any corner or crossing. The project row top_plate_low holds it above 0 V at the three CI corners.

Every other figure stays within its limit at every crossing.
