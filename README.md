# SKY130 10-bit SAR ADC

A 10-bit, 200 kS/s differential successive-approximation ADC in SKY130 for the biopotential
channel of a wearable chip. It runs from one 1.5 to 1.95 V supply over 0 to 70 C, takes a 0.7 V
reference from outside and converts a 1.4 V differential full scale (one LSB is 1.37 mV) around
a 0.6 V common mode. Each input is sampled on the top plates of a binary cap_mim_m3_1 array
through a bootstrapped switch, and the bottom plates only ever switch down (monotonic switching),
so each array needs only 512 units. The comparator is a pfet_01v8_lvt preamplifier with
nfet_01v8_lvt diode loads in front of a StrongARM latch, and the SAR control is synthesisable
SystemVerilog that runs inside ngspice through d_cosim.

```
 inp ─[bootstrap P]─┬─ top_p ──────────────┐
                    │                [input switches]─[preamp]─[StrongARM]─[SR]── comp_p, comp_n ─┐
                 [CDAC P]─[drivers P]      │      ▲ ibias                                         │
                    ▲          ▲ down_p    │ [bias: constant-gm with start-up]                    │
 inn ─[bootstrap N]─┼─ top_n ──────────────┘                                                      │
                 [CDAC N]─[drivers N]                                                             │
                               ▲ down_n          ┌── sample, connect, comp_enable ◄───────────────┤
 vref ─[decoupling]─ drivers   └─────────────────┴── SAR logic (d_cosim) ◄── clk, rst_n ──────────┘
                                                     data[9:0], valid ►
```

## Results

The comparator and the bias block are drawn (layout/, `make layout`) and every bench that holds them simulates their extracted netlists. The other blocks are schematics, with the estimated wire loads of cells/sar_bootstrap.sp and of the top level cells/sar_adc.sp (top and bottom plates). The figures below come from `signoff run signoff/sar_adc.toml` and `signoff run signoff/comparator.toml`, which `.ci/run` makes on a clean clone, with fixed seeds. Corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high R and C) and fast (ff, 1.95 V, 70 C, low R and C). Where a row names fewer corners, the other columns come from `signoff sim signoff/sar_adc.toml BENCH --corner tt,slow,fast`, run by hand on the same netlists.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| DC code error after endpoint gain and offset removal (LSB) | converter_dc | 0.50 | 0.50 | 0.50 | 2 at tt, 3 |
| Same, 3 mismatch seeds at slow (LSB, worst) | converter_dc | | 0.85 | | 3 |
| Same at 1.4 V (LSB) | converter_dc | | 0.50 | | 3 (stretch) |
| Slow sine code error, 32 conversions (LSB) | converter_sine | 0.62 | | | 2 |
| Gain error of the endpoint fit (%) | converter_dc | 0.44 | 0.44 | 0.44 | reported |
| Offset error of the endpoint fit (LSB) | converter_dc | 0 | 0 | 0 | reported |
| Lowest top plate during conversion (mV) | converter_dc | 89.7 | 38.9 | 143.7 | above 0 |
| vdd current at 200 kS/s (uA) | converter_dc | 14.0 | 9.8 | 19.2 | 45 at tt |
| vref current (uA) | converter_dc | 0.66 | 0.79 | 0.55 | reported |
| Top-plate parasitics, share of the array (%) | top_plate | 0.48 | 0.40 | 0.57 | 4 |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds (mV) | comparator_offset | | 1.49 / 1.56 | | 3 (2 stretch) |
| Same, 100 other seeds, by hand (mV) | comparator_offset | | 2.11 / 2.17 | | |
| Largest offset change over 0.25 to 0.6 V, 30 seeds a corner (mV) | comparator_offset | 0.31 | 0.18 | 0.24 | 1 |
| Decision time at 1.2 mV (ns) | comparator_speed | 3.67 | 7.20 | 3.05 | 30 |
| Trip-point memory of the preceding decision (mV) | comparator_hysteresis | 0.034 | 0.008 | 0.060 | 0.14 |
| Tail / pair margin beyond saturation (mV) | comparator_headroom | 485 / 236 | 159 / 300 | 706 / 117 | 100 at slow |
| Pair margin at fast with a 1.5 V supply (mV) | comparator_headroom | | | 59.6 | 50 |
| Input-referred noise with the latch, .noise estimate (mV rms) | noise | 0.229 | 0.208 | 0.290 | 0.48 |
| Largest device voltage in the sampling switch, edges included (V) | bootstrap_stress | 1.816 | 1.576 (1.966 at 1.95 V) | 1.953 | 1.95 at 1.95 V |
| Bias start-up, worse of ramp and zero-current start (us) | bias_startup | 1.47 | 5.32 | 0.90 | 10 |

The comparator's own configuration (comparator and bias block drawn, 1 kOhm inputs onto 4.7 pF MIM capacitors) ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS match, and decision_time of 3.68, 7.22 and 3.06 ns. The comparator is 4051 um2 and the bias block 2924 um2.

The offset rows' 30 seeds happen to be a low draw. 100 other seeds at slow give 2.11 and 2.17 mV, so the 2 mV stretch goal is not held although its rows print it as met (doc/comparator.md). The sampling switch exceeds 1.95 V by a few millivolts at the edges of sample, and at slow with a 1.95 V supply by 16 mV, which stays open in signoff/pending after three recorded attempts (doc/bootstrap.md). The crossings of supply, temperature and process are in doc/crossings.md.

The vdd current excludes the SAR logic core, which runs in d_cosim and draws nothing in ngspice. Its budget is about 8 uA, and the flow's power report that will replace that estimate is not made yet. The bench holds rst_n low for 0.5 us, and the first valid strobe comes at 10.63 us, in the second conversion after reset.

Rows not met yet, and parts not built yet (the real-number model, the logic's benches and flow, and the datasheet), are listed in signoff/pending. The last `.ci/run` on a clean clone took 23.9 minutes on 8 cores and ended SIGNOFF OPEN for signoff/sar_adc.toml and SIGNOFF PASS for signoff/comparator.toml.

## Set-up

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog, Python 3 with
NumPy and pytest, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off tool.
Two commands:

    make          # the typical-corner conversion of DC inputs and of the slow sine
    make test     # the Python tests, then `signoff run` on every configuration in signoff/

`.ci/run` installs what is missing, builds everything from source and runs `make test`.
The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## Contents

| Folder | What it holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level sar_adc.sp |
| layout/ | klayout.db scripts that draw the comparator and the bias block into build/gds |
| rtl/ | SAR logic and its d_cosim wrapper |
| benches/ | ngspice testbenches; benches/stimulus is written by `python3 -m sarmeas.stimulus` |
| sarmeas/ | measurement code: stimulus, code decoding, endpoint fit |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, crossings, design review, design failures |
| tests/ | pytest tests, their cases and the planted faults |
