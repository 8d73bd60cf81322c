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

Every figure below comes from the schematic with estimated wire loads (no block is drawn
yet), from the `signoff run signoff/sar_adc.toml` that `.ci/run` made on a clean clone. Corners
are tt (1.8 V, 27 C), slow (ss, 1.5 V, 0 C, high R and C) and fast (ff, 1.95 V, 70 C, low R and C).
The headroom margins at tt and fast come from `signoff sim signoff/sar_adc.toml
comparator_headroom --corner tt,slow,fast`, run by hand, because the row names slow alone.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| DC code error after endpoint gain and offset removal (LSB) | converter_dc | 0.50 | 0.58 | 0.50 | 2 at tt, 3 |
| Same at 1.4 V (LSB) | converter_dc | | 0.58 | | 3 (stretch) |
| Slow sine code error, 32 conversions (LSB) | converter_sine | 0.86 | | | 2 |
| Gain error of the endpoint fit (%) | converter_dc | 0.44 | 0.23 | 0.44 | reported |
| Offset error of the endpoint fit (LSB) | converter_dc | 0 | 0 | 0 | reported |
| vdd current at 200 kS/s (uA) | converter_dc | 13.5 | 9.5 | 18.4 | 45 at tt |
| vref current (uA) | converter_dc | 0.66 | 0.79 | 0.55 | reported |
| Top-plate parasitics, share of the array (%) | top_plate | 0.38 | 0.31 | 0.45 | 4 |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds (mV) | comparator_offset | | 1.58 / 1.63 | | 3 (2 stretch) |
| Largest offset change over 0.25 to 0.6 V, 30 seeds a corner (mV) | comparator_offset | 0.146 | 0.134 | 0.146 | 1 |
| Decision time at 1.2 mV (ns) | comparator_speed | | 4.49 | | 30 |
| Tail / pair margin beyond saturation (mV) | comparator_headroom | 486 / 245 | 159 / 309 | 706 / 126 | 100 at slow |
| Input-referred noise, .noise estimate (mV rms) | noise | 0.184 | 0.197 | 0.191 | 0.48 |
| Bias start-up, worse of ramp and zero-current start (us) | bias_startup | 1.24 | 4.14 | 0.77 | 10 |

The vdd current excludes the SAR logic core, which runs in d_cosim and draws nothing in
ngspice. Its budget is about 8 uA, and the flow's power report that will replace that estimate
is not made yet. The bench holds rst_n low for 0.5 us,
and the first valid strobe comes at 10.63 us, in the second conversion after reset.

Rows not met yet, and parts not built yet (the real-number model, the logic's benches and flow,
the comparator layout and the datasheet), are listed in signoff/pending. The last `.ci/run` on a
clean clone took 22.3 minutes on 8 cores and ended SIGNOFF OPEN.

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
| rtl/ | SAR logic and its d_cosim wrapper |
| benches/ | ngspice testbenches; benches/stimulus is written by `python3 -m sarmeas.stimulus` |
| sarmeas/ | measurement code: stimulus, code decoding, endpoint fit |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, design review, design failures |
| tests/ | pytest tests, their cases and the planted faults |
