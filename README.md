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

Every leaf block is drawn by a klayout.db script in layout/ (`make layout`), and every bench that holds a block simulates its extracted netlist: the comparator, the bias block, both capacitor arrays, both sampling switches, both sets of plate drivers and the reference decoupling. The top level (cells/sar_adc.sp) stays a schematic, with top-level wire loads estimated from `make floorplan` (doc/datasheet.md, Layout). The figures below come from `signoff run signoff/sar_adc.toml` as `.ci/run` makes it on a clean clone, with fixed seeds. Corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high R and C) and fast (ff, 1.95 V, 70 C, low R and C). The datasheet (doc/datasheet.md) gives the same figures with their curves, and doc/design_review.rst sets the schematic figures beside the extracted ones.

In the Source column, extracted means that every project block in the bench (comparator, bias, arrays, switches, plate drivers, decoupling) is simulated from its extracted layout, while the top level's kit cells (the buffers and the clock gate between the logic and the analog blocks, and the bench's output loads) come from the kit's SPICE netlists and the top-level wires from the floorplan's estimated loads. signoff prints the same rows as "met on the schematic" and names the kit cells as the part of the run that is schematic, so both sources describe one simulation.

| Figure | Bench | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|
| DC code error after endpoint gain and offset removal (LSB) | converter_dc | extracted | 0.54 | 0.65 | 0.73 | 2 at tt, 3 |
| Same, 3 mismatch seeds at slow (LSB, worst) | converter_dc | extracted | | 0.73 | | 3 |
| Same at 1.4 V (LSB) | converter_dc | extracted | | 0.65 | | 3 (stretch) |
| Slow sine code error, 32 conversions (LSB) | converter_sine | extracted | 0.74 | | | 2 |
| Gain error of the endpoint fit (%) | converter_dc | extracted | 1.07 | 0.86 | 1.28 | reported |
| Offset error of the endpoint fit (LSB) | converter_dc | extracted | 0 | 0 | 0 | reported |
| Largest code difference, model against transistors (LSB) | converter_dc | model and extracted | 1 | 1 | 1 | 1 |
| Same, 3 mismatch seeds at slow (LSB) | converter_dc | model and extracted | | 1 | | 1 |
| Input shift the noiseless model needs for every transistor code (LSB) | converter_dc | model and extracted | 0 | 0 (0.05 on the seeds) | 0.20 | 0.25 |
| Nominal DNL from the measured steps, noise off (LSB) | model_sine | model, extracted steps | 0.028 | 0.024 | 0.034 | 0.1 |
| SNDR of a -0.5 dBFS sine, 4096 points (dB) | model_sine | model | 60.25 | 60.44 | 59.63 | 58 |
| ENOB / SFDR (bits / dB) | model_sine | model | 9.72 / 82.5 | 9.75 / 82.8 | 9.61 / 84.1 | reported |
| Full scale measured from the steps (V) | model_sine | model | 1.3853 | 1.3876 | 1.3825 | reported |
| DNL below 1 LSB, 40 seeds at slow (share) | model_dnl | model | | 1.00 | | 0.95 |
| Worst DNL / INL of the 40 seeds (LSB) | model_dnl | model | | 0.39 / 0.31 | | reported |
| Lowest top plate during conversion (mV) | converter_dc | extracted | 80.5 | 35.7 | 129.9 | above 0 |
| vdd current at 200 kS/s, logic core excluded (uA) | converter_dc | extracted | 14.1 | 9.8 | 19.2 | 45 at tt |
| Logic core power at 3.2 MHz, from the flow (uW) | logic_flow | flow report | | 6.85 | 14.5 | reported |
| vref current (uA) | converter_dc | extracted | 0.78 | 0.91 | 0.67 | reported |
| Top-plate parasitics, share of the array (%) | top_plate | extracted | 0.84 | 0.71 | 0.99 | 4 |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds (mV) | comparator_offset | extracted | | 1.82 / 1.88 | | 3 (2 stretch) |
| Largest offset change over 0.25 to 0.6 V, 30 seeds a corner (mV) | comparator_offset | extracted | 0.24 | 0.22 | 0.17 | 1 |
| Decision time at 1.2 mV (ns) | comparator_speed | extracted | | 7.20 | | 30 |
| Trip-point memory of the preceding decision (mV) | comparator_hysteresis | extracted | 0.036 | 0.008 | 0.064 | 0.14 |
| Tail / pair margin beyond saturation (mV) | comparator_headroom | extracted | | 159 / 300 | | 100 |
| Pair margin at fast with a 1.5 V supply (mV) | comparator_headroom | extracted | | | 59.6 | 50 |
| Input-referred noise with the latch (mV rms) | noise | .noise estimate, extracted | 0.228 | 0.207 | 0.287 | 0.48 |
| Largest device voltage in the sampling switch, 1.95 V supply, edges included (V) | bootstrap_stress | extracted | | 1.981 | 1.959 | 1.95, out of reach |
| Bias start-up, worse of ramp and zero-current start (us) | bias_startup | extracted | 1.47 | 5.32 | 0.90 | 10 |
| logic_bench failures / logic_reset unknown outputs | logic_bench, logic_reset | Icarus | 0 / 0 | | | 0 |
| Setup / hold slack of the routed logic, 5 % derate (ns) | logic_flow | flow | | 19.06 / 0.16 (worst of slow and fast) | | 0 |
| Route / antenna violations of the routed logic | logic_flow | flow | 0 / 0 | | | 0 |

Each drawn block also has its own configuration of kind analog, with one row on that block alone on a bench that holds only drawn blocks, kit cells and kit devices. Each ends SIGNOFF PASS with DRC clean in KLayout and Magic and an LVS match:

| Configuration | Row | tt | slow | fast | Limit | Area (um2) |
|---|---|---|---|---|---|---|
| signoff/comparator.toml | decision time (ns) | 3.68 | 7.22 | 3.06 | 30 | 4051 (and 2924 for sar_bias) |
| signoff/sar_cdac.toml | the array's own top-plate parasitics (%) | 0.69 | 0.57 | 0.83 | 1 | 6393 |
| signoff/sar_bootstrap.toml | settling error at the end of track (LSB) | 1.7e-5 | 1.7e-5 | 0.0019 | 0.1 | 1249 |
| signoff/sar_plate_drivers.toml | plate settling to a quarter LSB (ns) | 23.1 | 50.0 | 13.0 | 126 | 206 |
| signoff/sar_vref_decap.toml | decoupling capacitance (pF) | 29.7 | 33.2 | 26.4 | at least 20 | 8417 |

The converter's drawn area, every leaf block and the logic's routed block (7365 um2), is 38453 um2 (0.038 mm2).

The supply current row has two parts. The simulated 14.1 uA at tt covers every analog block and the kit buffers around the logic, but the logic core runs in d_cosim and draws nothing in ngspice. Its power comes from the flow's report of the routed block at 3.2 MHz with the timer's default activity: 6.85 uW at ss, 1.44 V, -40 C and 14.5 uW at ff, 1.95 V, -40 C (the flow has no typical view), that is 4.8 and 7.4 uA. Added to the simulated figure, the worse of them gives 21.5 uA at tt against 45 uA.

The sampling switch exceeds 1.95 V at the edges of sample, by 31 mV at slow with a 1.95 V supply on the drawn switch. Three recorded attempts and the analysis in doc/bootstrap.md show the limit out of reach at a 1.95 V supply, so the row carries out_of_reach and stays printed and listed in signoff/pending with its best figure. The crossings of supply, temperature and process are in doc/crossings.md (run before the leaves were drawn). The bench holds rst_n low for 0.5 us, and the first valid strobe comes at 10.63 us, in the second conversion after reset.

The model (doc/model.md) takes its steps, dilution, offset against common mode and noise from block runs at each bench's own corner and seed. Longer model records are `make model-long` (doc/model.md). The logic, its benches and its flow are in doc/logic.md.

Everything not met is listed in signoff/pending. The last `.ci/run` on a clean clone (commit 446104f) took 1104 s of wall time and 6753 s of CPU time on 8 cores (18 minutes and 113 CPU-minutes) and ended SIGNOFF OPEN for signoff/sar_adc.toml (30 of 31 specification items met, the out-of-reach switch stress open; 3 of 3 faults caught) and SIGNOFF PASS for the other five configurations. On the same machine, run just before it with the same script, a clean clone of 203c57a took 1974 s and 11792 s, so CI now takes 57 % of that CPU time and 56 % of that wall time. This machine runs CI 1.88 times as fast as the one that took 3803 s and 22219 s for 203c57a, judged by that commit's own `.ci/run` on both. The new CI is within the 45 minutes and 200 CPU-minutes that CI aims at on this machine, but on the slower one it would take about 212 CPU-minutes. The comparator decks, the model's step measurement and the noise bench now take 36 to 58 % of their old CPU time with the same figures, but the converter decks take 63 to 69 %: three recorded attempts that went further (trtol 7 and 5 in place of 3, and device bypass) each moved a code of an input that sits within a few hundredths of an LSB of its transition, and the 22 kit cells on the data and valid pins, which switch once a conversion, still take about a fifth of the converter deck's device load. The profile, the levers and the old and new figures side by side are in doc/design_review.rst (CPU time of the verification). signoff starts the runs in the order of the rows, the locked rows first, so the three whole-converter mismatch runs lead the project's own rows. On 2 cores this CI needs about 57 minutes on this machine and about 106 minutes on the slower one, and the calibration and power stages are estimated in the design review to add more than that budget allows.

## Set-up

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog, Python 3 with
NumPy and pytest, the SKY130 PDK under `PDK_ROOT`, the stock OpenROAD flow scripts under
`FLOW_HOME` with their Yosys and OpenROAD, and `signoff`, the project's sign-off tool. The
datasheet's plots (`make plots`) also need Matplotlib.
Two commands:

    make          # the typical-corner conversion of DC inputs and of the slow sine, layouts and logic built first
    make test     # the Python tests, then `signoff run` on every configuration in signoff/

`.ci/run` installs what is missing, builds everything from source and runs `make test`.
The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## Contents

| Folder | What it holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level sar_adc.sp |
| layout/ | klayout.db scripts that draw every leaf block into build/gds, the floorplan script and the PNG renderer |
| rtl/ | SAR logic and its d_cosim wrapper |
| model/ | real-number model of the converter around the SAR logic, and its conversion testbench |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice testbenches, the logic's SystemVerilog testbenches; benches/stimulus is written by `python3 -m sarmeas.stimulus` |
| sarmeas/ | measurement code: stimulus, code decoding, endpoint fit, spectrum, code histogram, and the model benches (sarmeas/model.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot script, block notes, model and logic notes, crossings, design review, design failures |
| tests/ | pytest tests, their cases and the planted faults |
