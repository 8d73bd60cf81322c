# SAR ADC, 10 bits, 200 kS/s, SKY130

This note describes the converter as built in this project: a 10-bit, 200 kS/s differential successive-approximation ADC for the biopotential channel of a wearable chip, in SKY130 with the kit's 1.8 V devices and cap_mim_m3_1 capacitors. It runs from one 1.5 to 1.95 V supply over 0 to 70 C and converts a 1.4 V differential full scale around a 0.6 V input common mode against a 0.7 V reference.

Every figure names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. The comparator and its bias block are drawn and extracted (layout/, `parasitics = "c"`). The sampling switches, the capacitor arrays, the plate drivers and the reference decoupling are schematics, with estimated wire loads on the top and bottom plates. The SAR logic runs in d_cosim in the transistor benches and in Icarus in the model.

## Block diagram

```
 inp ─[bootstrap P]─┬─ top_p ─────────────────┐
                    │                   [input switches]─[preamp]─[StrongARM]─[SR latch]── comp_p, comp_n ─┐
                 [CDAC P]─[drivers P]         │      ▲ ibias                                               │
                    ▲          ▲ down_p       │ [bias: constant-gm with start-up]                          │
 inn ─[bootstrap N]─┼─ top_n ─────────────────┘                                                            │
                 [CDAC N]─[drivers N]                                                                      │
                               ▲ down_n          ┌── sample, connect, comp_enable ◄─────────────────────────┤
 vref ─[decoupling]─ drivers   └─────────────────┴── SAR logic ◄── clk, rst_n ─────────────────────────────┘
                                                     data[9:0], valid ►
```

Each input is sampled on the top plate of a binary array of 512 cap_mim_m3_1 units (256, 128 ... 1 and a terminating unit) through a bootstrapped nfet_01v8 switch, with every bottom plate on vref. After the switches open, the comparator's gates are joined to the top plates and the logic makes ten decisions. For each of the first nine it takes one plate group of the higher side from vref to vss (monotonic switching), so the bottom plates only ever switch down and the common mode of the top plates falls from 0.6 V to about 0.25 V during a conversion.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V |
| vref | input | 0.7 V reference, decoupled on chip by about 25 pF of MIM |
| inp, inn | input | 0.6 V ± vd/2, from a 1 kOhm source each |
| clk | input | 3.2 MHz, 16 cycles a conversion, into a kit buffer |
| rst_n | input | asynchronous, active low, released through two flops |
| data[9:0] | output | offset binary, 512 at vd = 0, kit buffers |
| valid | output | one clock period high in cycle 14 of each conversion |

## Timing

```
cycle        15 |  0 |  1 |  2 |  3 |  4 |  5 | .. | 13 | 14 | 15 |
clk          _|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_ .. _|‾‾|_|‾‾|_|‾‾|_
sample       ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________________
connect      ________________________|‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾|__________
comp clock                               |‾‾|   |‾‾| ..  |‾‾|
decision                                    b9     b8  ..    b0
plate down   (all up in track)              g8     g7  ..  (none)
data, valid                                                  |‾‾‾‾|
```

| Event | When |
|---|---|
| Track | cycles 0 to 2, 0.94 us |
| Switches open | rising edge of cycle 3 |
| Gates joined (connect), comparator enabled | falling edge of cycle 3 |
| Decision of bit 9 - k, group 8 - k down | falling edge of cycle 4 + k, k = 0 to 9 (no group for bit 0) |
| data and valid | rising edge of cycle 14, held for the conversion |
| First valid after reset | second conversion after rst_n rises; 10.63 us after a release at 0.5 us in converter_dc |

The sample instant is the rising clock edge that ends cycle 2, and data belongs to the conversion whose valid it comes with.

## Electrical characteristics

Conditions: tt is 1.8 V, 27 C; slow is ss, 1.5 V, 0 C with high resistors and capacitors; fast is ff, 1.95 V, 70 C with low resistors and capacitors. vref = 0.7 V through 10 Ohm, inputs through 1 kOhm, 200 kS/s. Min, typ and max are the figures at the three corners, and the last column names the run and the netlist.

| Parameter | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|
| Resolution | | 10 | | bits | |
| Conversion rate | | 200 | | kS/s | 16 cycles of a 3.2 MHz clock |
| Full scale, differential, from the measured steps | 1.3924 | 1.3936 | 1.3946 | V | model, model_sine block runs |
| DC code error after endpoint gain and offset removal | | 0.50 | 0.50 | LSB | transistors, converter_dc, 17 inputs from -0.65 to 0.65 V |
| Same, 3 mismatch seeds at slow | 0.46 | | 0.85 | LSB | transistors, converter_dc |
| Gain error of the endpoint fit | | 0.44 | 0.44 | % | transistors, converter_dc (the top-plate parasitics) |
| Offset error of the endpoint fit | | 0 | 0 | LSB | transistors, converter_dc; 0.5 to 1.5 LSB over the 3 mismatch seeds |
| Code difference, model against transistors | | 1 | 1 | LSB | converter_dc, every corner and the 3 mismatch seeds |
| SNDR, -0.5 dBFS sine at 3.27 kHz | 59.71 | 60.30 | 60.46 | dB | model, model_sine, 4096 points |
| ENOB | 9.63 | 9.72 | 9.75 | bits | model, model_sine |
| SFDR | 82.6 | 83.3 | 83.5 | dB | model, model_sine |
| DNL below 1 LSB, 40 seeds at slow | | 40 of 40 | | | model, model_dnl, each seed's extracted comparator and capacitor draws |
| Worst DNL, worst INL over the 40 seeds | | | 0.39, 0.31 | LSB | model, model_dnl |
| Input-referred noise, comparator and sampling | 0.208 | 0.229 | 0.290 | mV rms | .noise estimate, extracted comparator, noise |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds | 1.82 / 1.88 | 1.88 / 1.95 | 1.88 / 1.95 | mV | extracted, comparator_offset; lowest at slow, highest at tt; 2.11 / 2.19 mV over 100 other seeds at slow |
| Comparator offset change over 0.25 to 0.6 V, any seed | | 0.22 | 0.23 | mV | extracted, comparator_offset, 30 seeds a corner |
| Comparator decision time at 1.2 mV | 3.05 | 3.67 | 7.20 | ns | extracted, comparator_speed |
| Top-plate parasitics, share of the array | 0.40 | 0.48 | 0.57 | % | schematic with estimated wire loads, top_plate |
| Supply current, analog and kit buffers, 200 kS/s | 9.8 | 14.0 | 19.2 | uA | transistors, converter_dc (logic core excluded) |
| Logic core power at 3.2 MHz | 6.85 | | 14.5 | uW | flow report of the routed logic, ss 1.44 V -40 C and ff 1.95 V -40 C views |
| Reference current | 0.55 | 0.66 | 0.79 | uA | transistors, converter_dc |
| Bias start-up, worse of ramp and zero-current start | 0.90 | 1.47 | 5.32 | us | extracted, bias_startup |
| First valid after reset release | | 10.13 | | us | transistors, converter_dc (valid at 10.63 us, reset released at 0.5 us) |
| Largest sampling-switch device voltage, 1.95 V supply | | | 1.966 | V | schematic, bootstrap_stress; open against 1.95 V |
| Area, comparator / bias block | | 4051 / 2924 | | um2 | layout, signoff/comparator.toml |

The figures come from `signoff run signoff/sar_adc.toml` as `.ci/run` makes it on a clean clone, except the decision time at tt and fast, which was run by hand with `signoff sim` on the same extracted netlist. Min and Max are the smallest and largest of tt, slow and fast unless the row says otherwise.

## Curves

The script doc/plots.py draws these from the run folders of `signoff run signoff/sar_adc.toml` (`make plots`).

![DC transfer and code error](datasheet_dc.png)

DC transfer of the transistors at the three corners, and the code error against the endpoint line, with the model's codes on the same inputs (crosses). The transistors' codes are the same at all three corners, so the fast curve hides the others. Transistors with the comparator extracted, model from the same runs' block parameters.

![DNL and INL](datasheet_linearity.png)

DNL and INL of the model at slow for the seed with the largest DNL of the 40 in model_dnl, each seed with its own extracted comparator mismatch and capacitor draws.

![Spectrum](datasheet_spectrum.png)

Model spectrum of the -0.5 dBFS sine at the three corners, 4096 points.

![Comparator offset](datasheet_offset.png)

Offset of the extracted comparator over the 30 seeds of the offset rows at slow, at 0.25 and 0.6 V common mode.

![Comparator layout](comparator_layout.png)

The comparator as drawn by layout/sar_comparator.py: common-centroid input pair (ABBA over BAAB) with dummies at each row end, mirrored loads and latch.

## Carrying monotonic switching to this kit

Monotonic switching was first shown with small custom capacitors and thin-oxide devices. Here it meets the kit's MIM capacitors, 1.8 V devices at up to 1.95 V, a 0.7 V reference rail and standard cells with high-threshold PMOS. These are the changes, with the reason for each.

- **MIM units and their statistics.** The unit is a 2 um by 2 um cap_mim_m3_1, near the smallest that the kit's models and rules serve well, and about 9.2 fF at tt (7.5 fF at fast and 11.2 fF at slow, from the AC run of the noise bench). Monotonic switching needs only 512 units a side for 10 bits, so each array is 4.7 pF at tt and kT/C noise is 0.04 mV, far below the comparator's. Every unit is its own instance, because copies made with m share one mismatch draw, and the model_dnl seeds take their steps from those draws.
- **Gates kept off the top plates while sampling.** The comparator pair is large for offset (145 um2 a device, about 0.37 pF of gate a side). On the top plates it would take 10 % of the array, shrink the full scale by as much, and return an input-dependent gate charge as INL. Input switches cut the gates off and short them together while sample is high, and join them to the plates after the switches open. The gates then dilute the held signal by 5 to 8 % (D = 1.05 to 1.09), the same for every step, so full scale keeps within 0.5 % of 1.4 V, and the dilution moves to the comparator's offset and noise in the model.
- **1.8 V devices and a bootstrapped switch.** With inputs from 0.25 to 0.95 V and a 1.5 V supply, a plain nfet_01v8 switch leaves the top of the range with almost no overdrive. Each input is sampled by an nfet_01v8 whose gate a 200 fF MIM lifts to vin plus about 0.9 vdd. Every device is held to |Vgs|, |Vgd| and |Vds| of at most 1.95 V, with the boosted gate-to-body excepted while the channel is inverted. The kit cells driving sample overshoot their rail, so sample reaches the switch through 15 kOhm and 100 fF.
- **Plate drivers on a 0.7 V rail.** The bottom plates swing between vss and vref, so their drivers run from vref. The kit inverters pull down well, but their pfet_01v8_hvt passes only nanoamps at a 0.7 V rail (3.5 nA at a 0.1 V drop at ss, 0 C), so a pfet_01v8_lvt beside each inverter pulls the plate back to vref. The 256-unit group takes an inv_4. While a large group switches, the top plate dips to within 39 mV of vss at slow; no junction is forward-biased.
- **The comparator's common-mode range.** The top plates' common mode falls from 0.6 to about 0.25 V in every conversion, so an offset that moves with common mode becomes a code-dependent error. The preamplifier takes a pfet_01v8_lvt pair with its n-well on vdd, whose body effect keeps it in saturation at 0.25 V at the fast corner, and nfet_01v8_lvt diode loads. The offset moves by at most 0.23 mV over the range (90 seeds over the three corners). The offset is untrimmed, so the converter's offset is the comparator's.
- **Reference decoupling on chip.** The arrays draw their charge from vref in the first decisions. About 25 pF of MIM on vref (at least 20 pF at the capacitor-low corner) keeps the reference within a fraction of an LSB through the 10 Ohm source.
- **Decisions at the falling edge.** The comparator evaluates while clk is high, and the logic stores each decision and switches its group at the falling edge, which leaves the plates half a period (156 ns) to settle before the next evaluation.

## Limits

- The noise figures are estimates from .noise (the preamplifier biased with the latch in reset, and the latch at the start of evaluation, band-limited to its integration time). ngspice devices are silent in transient, so no transient run carries noise, and the model's noise comes from that estimate.
- The SAR logic runs in d_cosim and draws nothing in ngspice. Its power comes from the flow's report, at the standard-cell views nearest the converter's corners (ss, 1.44 V, -40 C and ff, 1.95 V, -40 C), with the timer's default switching activity.
- Only the comparator and its bias block are drawn. The arrays, the sampling switches, the plate drivers and the reference decoupling are schematics with estimated wire loads, so the top-plate parasitics and the array's systematic mismatch come from estimates and the kit's random statistics alone.
- The kit models no dependence of mismatch on back bias, which matters for the pair with its n-well on vdd.
- The sampling switch exceeds 1.95 V by a few millivolts for under a nanosecond at the edges of sample (1.9534 V at fast, 1.9664 V at slow with a 1.95 V supply). This stays open in signoff/pending.
- The 2 mV stretch goal for the offset sigma is not held over a larger draw of seeds (doc/comparator.md).
- The model holds each step at its value measured from the common mode and samples ideally. The transistor runs carry the rest, and model_difference_lsb is the check.
- The logic's block was routed and timed on its own. It is not placed beside the analog blocks, and the flow's LVS step was not run.
