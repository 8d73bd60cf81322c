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

RESULTS_TABLE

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
