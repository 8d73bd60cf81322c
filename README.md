# SKY130 10-bit SAR ADC

A 10-bit, 200 kS/s differential successive-approximation ADC in SKY130 for the biopotential
channel of a wearable chip. It runs from one 1.5 to 1.95 V supply over 0 to 70 C, takes a 0.7 V
reference from outside and converts a 1.4 V differential full scale (one LSB is 1.37 mV) around
a 0.6 V common mode. Each input is sampled on the top plates of a binary cap_mim_m3_1 array
through a bootstrapped switch, and the bottom plates only ever switch down (monotonic switching),
so each array needs only 512 units. The comparator is a pfet_01v8_lvt preamplifier with
nfet_01v8_lvt diode loads in front of a StrongARM latch, and the SAR control is synthesisable
SystemVerilog that runs inside ngspice through d_cosim. With cal_en high the logic measures the
comparator's offset in a spare cycle of every conversion and cancels it with a 7-bit current trim
in the comparator (background offset calibration). The preamplifier runs only around each
decision, and with pd high the converter stops its clock and draws a few nanoamps.

```
 inp ─[bootstrap P]─┬─ top_p ──────────────┐
                    │                [input switches]─[preamp]─[StrongARM]─[SR]── comp_p, comp_n ─┐
                 [CDAC P]─[drivers P]      │      ▲ ibias                                         │
                    ▲          ▲ down_p    │ [bias: constant-gm with start-up]                    │
 inn ─[bootstrap N]─┼─ top_n ──────────────┘                                                      │
                 [CDAC N]─[drivers N]                                                             │
                               ▲ down_n          ┌── sample, connect, comp_enable ◄───────────────┤
 vref ─[decoupling]─ drivers   └─────────────────┴── SAR logic (d_cosim) ◄── clk, rst_n, cal_en, pd┘
                                                     data[9:0], valid, trim[6:0] ►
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
| Input shift the noiseless model needs for every transistor code (LSB) | converter_dc | model and extracted | 0 | 0 (0 on the seeds) | 0.20 | 0.25 |
| Nominal DNL from the measured steps, noise off (LSB) | model_sine | model, extracted steps | 0.028 | 0.023 | 0.034 | 0.1 |
| SNDR of a -0.5 dBFS sine, 4096 points, calibration on (dB) | model_sine | model | 59.86 | 60.16 | 59.13 | 58, and 59 at every corner |
| ENOB / SFDR (bits / dB) | model_sine | model | 9.65 / 83.7 | 9.70 / 84.6 | 9.53 / 83.9 | reported |
| Full scale measured from the steps (V) | model_sine | model | 1.3853 | 1.3876 | 1.3825 | reported |
| DNL below 1 LSB, 40 seeds at slow, calibration on (share) | model_dnl | model | | 1.00 | | 0.95 |
| Worst DNL / INL of the 40 seeds (LSB) | model_dnl | model | 0.45 / 0.47 | 0.42 / 0.41 | 0.45 / 0.45 | reported |
| Lowest top plate during conversion (mV) | converter_dc | extracted | 94.7 | 33.8 | 154.9 | above 0 |
| vdd current at 200 kS/s, calibration off, logic core excluded (uA) | converter_dc | extracted | 7.87 | 5.33 | 10.86 | 45 at tt |
| vdd current over whole conversions with calibration on, with the logic core (uA) | power_supply | extracted and flow | 10.94 | | | 11 |
| Logic core power at 3.2 MHz, its own bench's activity (uW) | logic_flow | flow, routed netlist | 4.34 (typical view) | 2.39 | 5.16 | reported |
| Power-down current, vdd and vref, clk running (uA) | power_down | extracted and flow | 0.0051 | 0.0072 | 0.131 | 0.1 at tt |
| Wake-up, pd falling to the first valid code (us) | power_down | extracted | 9.97 | 9.97 | 9.97 | 20 |
| First code after wake-up against the code before pd (LSB) | power_down | extracted | 0 | 0 | 0 | 1 |
| vref current, the mean over converter_dc's 17 DC inputs; it depends on the codes converted (0.90 at tt in power_supply) (uA) | converter_dc | extracted | 0.78 | 0.91 | 0.67 | reported |
| Top-plate parasitics, share of the array (%) | top_plate | extracted | 0.84 | 0.71 | 0.99 | 4 |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds, trim at its middle code (mV) | comparator_offset | extracted | 2.16 / 2.25 | 1.90 / 1.97 | 2.40 / 2.43 | 3 at slow (2 stretch) |
| Largest offset change over 0.25 to 0.6 V, 30 seeds a corner (mV) | comparator_offset | extracted | 0.24 | 0.21 | 0.21 | 1 |
| Decision time at 1.2 mV (ns) | comparator_speed | extracted | | 7.52 | | 30 |
| Trip-point memory of the preceding decision (mV) | comparator_hysteresis | extracted | 0.021 | 0.0023 | 0.046 | 0.14 |
| Tail / pair margin beyond saturation (mV) | comparator_headroom | extracted | | 145 / 300 | | 100 |
| Pair margin at fast with a 1.5 V supply (mV) | comparator_headroom | extracted | | | 59.6 | 50 |
| Input-referred noise with the latch, the preamplifier from its switch-on (mV rms) | noise | .noise estimate, extracted | 0.227 | 0.206 | 0.287 | 0.48 |
| Largest trip-point step between adjacent trim codes (mV) | comparator_trim | extracted | 0.193 | 0.163 | 0.235 | 0.27 |
| Trim range, the smaller full-trim shift (mV) | comparator_trim | extracted | 12.05 | 10.12 | 14.72 | at least 8.8 |
| Smallest trim step over the mean step | comparator_trim | extracted | 0.965 | 0.930 | 0.966 | at least -0.5 |
| Rise of the noise total with every trim bit on (mV rms) | noise | .noise estimate, extracted | 0.0073 | 0.0092 | 0.0060 | 0.02 |
| Calibration loop, largest trip point of the settled codes (mV) | calibration_loop | extracted, logic in d_cosim | 0.153 | 0.128 | 0.165 | 0.3 |
| Calibration loop, conversions from rst_n to a settled trim | calibration_loop | extracted, logic in d_cosim | 6 | 6 | 6 | 16 |
| Residual offset at the calibration common mode, mean over the settled conversions, largest of 40 seeds (mV) | model_dnl | model | 0.0060 | 0.0053 | 0.0078 | 0.3 |
| Largest trip point of the codes the settled trim visits, 40 seeds (mV) | model_dnl | model | 0.60 | 0.57 | 0.69 | reported |
| Largest offset over 0.25 to 0.6 V after calibration, 40 seeds (mV) | model_dnl | model | 0.20 | 0.33 | 0.21 | 1 |
| Same, untrimmed (mV) | model_dnl | model | 5.59 | 5.23 | 6.15 | reported |
| Conversions from rst_n to a settled trim, 40 seeds (worst) | model_dnl | model | 12 | 12 | 12 | 16 |
| Offset error of the endpoint fit with calibration, 3 mismatch seeds at slow (LSB) | converter_dc | extracted | | 0, 0, 0 | | 0.5 |
| Same with calibration off, same seeds (LSB) | converter_dc | extracted | | 1, 1, 0 | | reported |
| Largest device voltage in the sampling switch, 1.95 V supply, edges included (V) | bootstrap_stress | extracted | | 1.981 | 1.959 | 1.95, out of reach |
| Bias start-up, worse of ramp and zero-current start (us) | bias_startup | extracted | 1.48 | 5.47 | 0.90 | 10 |
| Bias restart after pd falls (us) | bias_startup | extracted | 0.11 | 0.33 | 0.075 | reported |
| logic_bench failures / logic_reset unknown outputs | logic_bench, logic_reset | Icarus | 0 / 0 | | | 0 |
| Setup / hold slack of the routed logic, 5 % derate (ns) | logic_flow | flow | | 19.65 / 0.093 (worst of slow and fast) | | 0 |
| Route / antenna violations of the routed logic | logic_flow | flow | 0 / 0 | | | 0 |

Each drawn block also has its own configuration of kind analog, with one row on that block alone on a bench that holds only drawn blocks, kit cells and kit devices. Each ends SIGNOFF PASS with DRC clean in KLayout and Magic and an LVS match:

| Configuration | Row | tt | slow | fast | Limit | Area (um2) |
|---|---|---|---|---|---|---|
| signoff/comparator.toml | decision time (ns) | 3.85 | 7.54 | 3.17 | 30 | 5560 with the trim and the tail switch (and 2924 for sar_bias) |
| signoff/sar_cdac.toml | the array's own top-plate parasitics (%) | 0.69 | 0.57 | 0.83 | 1 | 6393 |
| signoff/sar_bootstrap.toml | settling error at the end of track (LSB) | 1.7e-5 | 1.7e-5 | 0.0019 | 0.1 | 1249 |
| signoff/sar_plate_drivers.toml | plate settling to a quarter LSB (ns) | 23.1 | 50.0 | 13.0 | 126 | 206 |
| signoff/sar_vref_decap.toml | decoupling capacitance (pF) | 29.7 | 33.2 | 26.4 | at least 20 | 8417 |

The converter's drawn area, every leaf block and the logic's routed block (8896 um2 with the gated clocks and power-down, 10815 um2 before them), is 41492 um2 (0.041 mm2), from `make floorplan`.

The preamplifier's tail runs only from the falling edge before each decision until the latch completes, the logic's registers are clocked only in the cycles where they change, and pd stops the clock at the input and turns the bias and the tail off (doc/datasheet.md, Power and power-down). The logic core runs in d_cosim and draws nothing in ngspice, so power_supply adds its power from the flow, taken on the routed block at the activity of logic_bench run on its netlist: 8.53 uA from vdd on the extracted blocks over two whole conversions with calibration on, of which the comparator takes 7.63 uA with its 1 uA reference, plus 4.34 uW of logic at the typical view (2.41 uA), is 10.94 uA at tt against the 11 uA budget. With the 10.94 uA at 1.8 V and the ENOB of 9.65 bits from model_sine at tt, the figure of merit P / (2^ENOB fs) is 122 fJ per conversion step. Before these measures the converter took 14.1 uA on transistors plus 6.8 to 10.4 uA of logic at the timer's default activity. With pd high and the clock running it takes 0.0051 uA at tt and 0.131 uA at fast, the latter the comparator's leakage at 70 C, and the first valid code comes 9.97 us after pd falls.

The sampling switch exceeds 1.95 V at the edges of sample, by 31 mV at slow with a 1.95 V supply on the drawn switch. Three recorded attempts and the analysis in doc/bootstrap.md show the limit out of reach at a 1.95 V supply, so the row carries out_of_reach and stays printed and listed in signoff/pending with its best figure. The crossings of supply, temperature and process are in doc/crossings.md (run before the leaves were drawn). The bench holds rst_n low for 0.5 us, and the first valid strobe comes at 10.63 us, in the second conversion after reset, or at 35.63 us, in the seventh, with calibration on.

The model (doc/model.md) takes its steps, dilution, offset against common mode and noise from block runs at each bench's own corner and seed. Longer model records are `make model-long` (doc/model.md). The logic, its benches and its flow are in doc/logic.md.

Everything not met is listed in signoff/pending. The figures in this README are those of the `.ci/run` on a clean clone of commit bc29958, which took 3872 s of wall time and 25083 s of CPU time on 8 cores (65 minutes and 418 CPU-minutes; its last 12 minutes shared the machine with the next run) and ended SIGNOFF OPEN for signoff/sar_adc.toml (44 of 45 specification items met, the out-of-reach switch stress open; 5 of 5 faults caught) and SIGNOFF PASS for the other five configurations. A second clean-clone run, of f932b84 (the same design with one OpenROAD load script, one runner for the command benches and the sndr_margin row), gave the same figures, SIGNOFF OPEN for signoff/sar_adc.toml with 45 of 46 items met and 5 of 5 faults caught, and SIGNOFF PASS for the other five; it took 4514 s and 28583 s while a `make` on another fresh clone and the end of the first run shared the machine. That misses the 45 minutes and about 200 CPU-minutes aimed at, and on a 2-core machine it would take well over the 120 minutes that CI may take, so it stands in signoff/pending. The model's 120 seeds take 206 CPU-minutes (103 s a seed, against 82 s before the duty-cycled tail, and comparator_offset 28 s against 23 s), the ten converter_dc runs 89, comparator_offset's 90 seeds 44 and converter_sine 24; the power benches add 15 and the planted power-down fault another 3. Every run that holds the comparator became about a quarter slower with the tail switched each period, on top of the 1.6 to 2 times that the trim's 85 devices cost. A trim of fewer devices (a MOS current divider) and a comparator_offset bench with fewer transients are the next levers; neither was tried. The CPU time by bench is in doc/design_review.rst (Power-down and the duty-cycled preamplifier).

## Set-up

The project needs ngspice 45 with d_cosim and the ivlng library, Icarus Verilog, Python 3 with
NumPy and pytest, the SKY130 PDK under `PDK_ROOT`, the stock OpenROAD flow scripts under
`FLOW_HOME` with their Yosys and OpenROAD, and `signoff`, the project's sign-off tool. The
datasheet's plots (`make plots`) also need Matplotlib.
Two commands:

    make          # the typical-corner conversion of DC inputs and of the slow sine, layouts and logic built first
    make test     # the Python tests, the routed logic and its activity (`make flow`), then `signoff run` on every configuration in signoff/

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
| flow/ | the logic's OpenROAD flow and gate-level activity scripts, its configuration, constraints and power script |
| benches/ | ngspice testbenches, the logic's SystemVerilog testbenches; benches/stimulus is written by `python3 -m sarmeas.stimulus` |
| sarmeas/ | measurement code: stimulus, code decoding, endpoint fit, spectrum, code histogram, the model benches (sarmeas/model.py) and the power benches (sarmeas/power.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plot script, block notes, model and logic notes, crossings, design review, design failures |
| tests/ | pytest tests, their cases and the planted faults |
