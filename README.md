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

The comparator and the bias block are drawn (layout/, `make layout`) and every bench that holds them simulates their extracted netlists. The other blocks are schematics, with the estimated wire loads of cells/sar_bootstrap.sp and of the top level cells/sar_adc.sp (top and bottom plates). The figures below come from `signoff run signoff/sar_adc.toml` and `signoff run signoff/comparator.toml`, which `.ci/run` makes on a clean clone, with fixed seeds. Corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high R and C) and fast (ff, 1.95 V, 70 C, low R and C). Where a row names fewer corners, the other columns come from `signoff sim signoff/sar_adc.toml BENCH --corner tt,slow,fast`, run by hand on the same netlists. The datasheet (doc/datasheet.md) gives the same figures with their curves.

| Figure | Bench | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|
| DC code error after endpoint gain and offset removal (LSB) | converter_dc | transistors | 0.50 | 0.50 | 0.50 | 2 at tt, 3 |
| Same, 3 mismatch seeds at slow (LSB, worst) | converter_dc | transistors | | 0.85 | | 3 |
| Same at 1.4 V (LSB) | converter_dc | transistors | | 0.50 | | 3 (stretch) |
| Slow sine code error, 32 conversions (LSB) | converter_sine | transistors | 0.62 | | | 2 |
| Gain error of the endpoint fit (%) | converter_dc | transistors | 0.44 | 0.44 | 0.44 | reported |
| Offset error of the endpoint fit (LSB) | converter_dc | transistors | 0 | 0 | 0 | reported |
| Largest code difference, model against transistors (LSB) | converter_dc | model and transistors | 1 | 1 | 1 | 1 |
| Same, 3 mismatch seeds at slow (LSB) | converter_dc | model and transistors | | 1 | | 1 |
| SNDR of a -0.5 dBFS sine, 4096 points (dB) | model_sine | model | 60.30 | 60.46 | 59.71 | 58 |
| ENOB / SFDR (bits / dB) | model_sine | model | 9.72 / 83.3 | 9.75 / 82.6 | 9.63 / 83.5 | reported |
| Full scale measured from the steps (V) | model_sine | model | 1.3936 | 1.3946 | 1.3924 | reported |
| DNL below 1 LSB, 40 seeds at slow (share) | model_dnl | model | | 1.00 | | 0.95 |
| Worst DNL / INL of the 40 seeds (LSB) | model_dnl | model | | 0.39 / 0.31 | | reported |
| Lowest top plate during conversion (mV) | converter_dc | transistors | 89.7 | 38.9 | 143.7 | above 0 |
| vdd current at 200 kS/s, logic core excluded (uA) | converter_dc | transistors | 14.0 | 9.8 | 19.2 | 45 at tt |
| Logic core power at 3.2 MHz, from the flow (uW) | logic_flow | flow report | | 6.85 | 14.5 | reported |
| vref current (uA) | converter_dc | transistors | 0.66 | 0.79 | 0.55 | reported |
| Top-plate parasitics, share of the array (%) | top_plate | transistors | 0.48 | 0.40 | 0.57 | 4 |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds (mV) | comparator_offset | extracted | 1.88 / 1.95 | 1.82 / 1.88 | 1.86 / 1.88 | 3 at slow (2 stretch) |
| Largest offset change over 0.25 to 0.6 V, 30 seeds a corner (mV) | comparator_offset | extracted | 0.22 | 0.23 | 0.17 | 1 |
| Decision time at 1.2 mV (ns) | comparator_speed | extracted | 3.67 | 7.20 | 3.05 | 30 at slow |
| Trip-point memory of the preceding decision (mV) | comparator_hysteresis | extracted | 0.034 | 0.008 | 0.060 | 0.14 |
| Tail / pair margin beyond saturation (mV) | comparator_headroom | extracted | 485 / 236 | 159 / 300 | 706 / 117 | 100 at slow |
| Pair margin at fast with a 1.5 V supply (mV) | comparator_headroom | extracted | | | 59.6 | 50 |
| Input-referred noise with the latch (mV rms) | noise | .noise estimate, extracted | 0.229 | 0.208 | 0.290 | 0.48 |
| Largest device voltage in the sampling switch, edges included (V) | bootstrap_stress | transistors | 1.816 | 1.576 (1.966 at 1.95 V) | 1.953 | 1.95 at 1.95 V |
| Bias start-up, worse of ramp and zero-current start (us) | bias_startup | extracted | 1.47 | 5.32 | 0.90 | 10 |
| logic_bench failures / logic_reset unknown outputs | logic_bench, logic_reset | Icarus | 0 / 0 | | | 0 |
| Setup / hold slack of the routed logic, 5 % derate (ns) | logic_flow | flow | | 19.06 / 0.16 (worst of slow and fast) | | 0 |
| Route / antenna violations of the routed logic | logic_flow | flow | 0 / 0 | | | 0 |

"Transistors" means a run with the comparator and bias block extracted and the other blocks schematic. The offset sigma at tt and fast comes from the 30 seeds that the offset-change row runs at each corner. Decision time and headroom at tt and fast were run by hand on the same extracted netlists.

The supply current row has two parts. The simulated 14.0 uA at tt covers every analog block and the kit buffers around the logic, but the logic core runs in d_cosim and draws nothing in ngspice. Its power comes from the flow's report of the routed block at 3.2 MHz with the timer's default activity: 6.85 uW at ss, 1.44 V, -40 C and 14.5 uW at ff, 1.95 V, -40 C (the flow has no typical view), that is 4.8 and 7.4 uA. Added to the simulated figure, the worse of them gives 21.5 uA at tt against 45 uA.

The comparator's own configuration (comparator and bias block drawn, 1 kOhm inputs onto 4.7 pF MIM capacitors) ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS match, and decision_time of 3.68, 7.22 and 3.06 ns. The comparator is 4051 um2 and the bias block 2924 um2.

The sampling switch exceeds 1.95 V by a few millivolts at the edges of sample, and at slow with a 1.95 V supply by 16 mV, which stays open in signoff/pending after three recorded attempts (doc/bootstrap.md). The crossings of supply, temperature and process are in doc/crossings.md. The bench holds rst_n low for 0.5 us, and the first valid strobe comes at 10.63 us, in the second conversion after reset.

The model (doc/model.md) takes its steps, dilution, offset against common mode and noise from block runs at each bench's own corner and seed. Longer model records are `make model-long` (doc/model.md). The logic, its benches and its flow are in doc/logic.md.

Everything not met is listed in signoff/pending. The last `.ci/run` on a clean clone took 30.2 minutes on 8 cores (1812 s) and ended SIGNOFF OPEN for signoff/sar_adc.toml (27 of 28 specification items met, the switch stress open) and SIGNOFF PASS for signoff/comparator.toml.

## Set-up

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog, Python 3 with
NumPy and pytest, the SKY130 PDK under `PDK_ROOT`, the stock OpenROAD flow scripts under
`FLOW_HOME` with their Yosys and OpenROAD, and `signoff`, the project's sign-off tool. The
datasheet's plots (`make plots`) also need Matplotlib.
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
| model/ | real-number model of the converter around the SAR logic, and its conversion testbench |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice testbenches, the logic's SystemVerilog testbenches; benches/stimulus is written by `python3 -m sarmeas.stimulus` |
| sarmeas/ | measurement code: stimulus, code decoding, endpoint fit, spectrum, code histogram, and the model benches (sarmeas/model.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot script, block notes, model and logic notes, crossings, design review, design failures |
| tests/ | pytest tests, their cases and the planted faults |
