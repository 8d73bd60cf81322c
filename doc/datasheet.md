# SAR ADC, 10 bits, 200 kS/s, SKY130

This note describes the converter as built in this project: a 10-bit, 200 kS/s differential successive-approximation ADC for the biopotential channel of a wearable chip, in SKY130 with the kit's 1.8 V devices and cap_mim_m3_1 capacitors. It runs from one 1.5 to 1.95 V supply over 0 to 70 C and converts a 1.4 V differential full scale around a 0.6 V input common mode against a 0.7 V reference.

Every figure names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. Every leaf block (comparator, bias block, capacitor arrays, sampling switches, plate drivers and reference decoupling) is drawn and extracted (layout/, `parasitics = "c"`). The top level is a schematic whose top-plate and bottom-plate wires are estimated from the floorplan. The SAR logic runs in d_cosim in the transistor benches and in Icarus in the model.

## Block diagram

```
 inp ─[bootstrap P]─┬─ top_p ─────────────────┐
                    │                   [input switches]─[preamp]─[StrongARM]─[SR latch]── comp_p, comp_n ─┐
                 [CDAC P]─[drivers P]         │      ▲ ibias                                               │
                    ▲          ▲ down_p       │ [bias: constant-gm with start-up]                          │
 inn ─[bootstrap N]─┼─ top_n ─────────────────┘                                                            │
                 [CDAC N]─[drivers N]                                                                      │
                               ▲ down_n          ┌── sample, connect, comp_enable ◄─────────────────────────┤
 vref ─[decoupling]─ drivers   └─────────────────┴── SAR logic ◄── clk, rst_n, cal_en, pd───────────────────┘
                                                     data[9:0], valid, trim[6:0] ►
```

Each input is sampled on the top plate of a binary array of 512 cap_mim_m3_1 units (256, 128 ... 1 and a terminating unit) through a bootstrapped nfet_01v8 switch, with every bottom plate on vref. After the switches open, the comparator's gates are joined to the top plates and the logic makes ten decisions. For each of the first nine it takes one plate group of the higher side from vref to vss (monotonic switching), so the bottom plates only ever switch down and the common mode of the top plates falls from 0.6 V to about 0.25 V during a conversion.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V |
| vref | input | 0.7 V reference, decoupled on chip by 26 to 33 pF of stacked MIM |
| inp, inn | input | 0.6 V ± vd/2, from a 1 kOhm source each |
| clk | input | 3.2 MHz, 16 cycles a conversion, into a kit buffer |
| rst_n | input | asynchronous, active low, released through two flops |
| cal_en | input | background offset calibration on while high, into a kit buffer and two flops; low holds the trim at its middle code |
| pd | input | power-down while high, asynchronous, into a kit buffer; it stops clk at the input gate, turns off the bias and the preamplifier and holds the logic with the trim kept |
| data[9:0] | output | offset binary, 512 at vd = 0, kit buffers |
| valid | output | one clock period high in cycle 14 of each conversion |
| trim[6:0] | output | comparator trim for test, sign in trim[6] and magnitude in trim[5:0], kit buffers |

## Timing

```
cycle        15 |  0 |  1 |  2 |  3 |  4 |  5 | .. | 13 | 14 | 15 |
clk          _|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_ .. _|‾‾|_|‾‾|_|‾‾|_
sample       ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________________
connect      ________________________|‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾|__________
comp clock                               |‾‾|   |‾‾| ..  |‾‾|      |‾‾|
decision                                    b9     b8  ..    b0        cal
plate down   (all up in track)              g8     g7  ..  (none)
data, valid                                                  |‾‾‾‾|
trim         =========================================================X==
```

| Event | When |
|---|---|
| Track | cycles 0 to 2, 0.94 us |
| Switches open | rising edge of cycle 3 |
| Gates joined (connect), comparator enabled | falling edge of cycle 3 |
| Decision of bit 9 - k, group 8 - k down | falling edge of cycle 4 + k, k = 0 to 9 (no group for bit 0) |
| data and valid | rising edge of cycle 14, held for the conversion |
| Calibration decision, with cal_en high | comparator clock in the first half of cycle 15 with connect low, read at its falling edge |
| Trim update | falling edge of cycle 15 only |
| Preamplifier tail on | from each falling edge of cycles 3 to 12 (and of cycle 14 with cal_en high) until the latch completes, a few ns after the next rising edge; comp_enable is the window |
| Power-down | pd high stops clk at the input gate and clears sample, connect, comp_enable, the plates and valid at once, keeping the trim; after pd falls the logic restarts through two flops as after reset, and the first conversion runs with valid low |
| First valid after reset | second conversion after rst_n rises; 10.63 us after a release at 0.5 us in converter_dc. With cal_en high the seventh, at 35.63 us |

The sample instant is the rising clock edge that ends cycle 2, and data belongs to the conversion whose valid it comes with.

## Electrical characteristics

Conditions: tt is 1.8 V, 27 C; slow is ss, 1.5 V, 0 C with high resistors and capacitors; fast is ff, 1.95 V, 70 C with low resistors and capacitors. vref = 0.7 V through 10 Ohm, inputs through 1 kOhm, 200 kS/s. Min, typ and max are the figures at the three corners, and the last column names the run and the netlist.

| Parameter | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|
| Resolution | | 10 | | bits | |
| Conversion rate | | 200 | | kS/s | 16 cycles of a 3.2 MHz clock |
| Full scale, differential, from the measured steps | 1.3825 | 1.3853 | 1.3876 | V | model, model_sine block runs on the extracted blocks |
| DC code error after endpoint gain and offset removal | | 0.54 | 0.73 | LSB | extracted, converter_dc, 17 inputs from -0.65 to 0.65 V |
| Same, 3 mismatch seeds at slow | 0.73 | | 0.73 | LSB | extracted, converter_dc; 0.50 to 0.59 with cal_en high |
| Gain error of the endpoint fit | 0.86 | 1.07 | 1.28 | % | extracted, converter_dc (the top-plate parasitics) |
| Offset error of the endpoint fit, cal_en low | | 0 | 0 | LSB | extracted, converter_dc; 0 to 1 LSB over the 3 mismatch seeds, 0 on each with cal_en high |
| Code difference, model against transistors | | 1 | 1 | LSB | converter_dc, every corner and the 3 mismatch seeds |
| Input shift that the noiseless model needs for every transistor code | 0 | 0 | 0.20 | LSB | converter_dc (model_edge_lsb), 0.05 LSB steps; 0 on the 3 mismatch seeds; limit 0.25 LSB |
| Nominal DNL from the measured steps, noise and offset off | 0.023 | 0.028 | 0.034 | LSB | model, model_sine block runs on the extracted arrays (dnl_static_lsb) |
| SNDR, -0.5 dBFS sine at 3.27 kHz, calibration on | 59.13 | 59.86 | 60.16 | dB | model, model_sine, 4096 points; held to 59 dB at every corner |
| ENOB | 9.53 | 9.65 | 9.70 | bits | model, model_sine |
| SFDR | 83.7 | 83.7 | 84.6 | dB | model, model_sine (83.9 at fast) |
| DNL below 1 LSB, 40 seeds at slow, calibration on | | 40 of 40 | | | model, model_dnl, each seed's extracted comparator and capacitor draws; also 40 of 40 at tt and fast |
| Worst DNL, worst INL over the 40 seeds at slow | | | 0.42, 0.41 | LSB | model, model_dnl; 0.45, 0.45 at fast and 0.45, 0.47 at tt |
| Input-referred noise, comparator and sampling | 0.206 | 0.227 | 0.287 | mV rms | .noise estimate, extracted comparator and arrays, noise, trim at its middle code |
| Comparator offset sigma at 0.25 / 0.6 V common mode, 30 seeds, trim at its middle code | 1.90 / 1.97 | 2.16 / 2.25 | 2.40 / 2.43 | mV | extracted, comparator_offset; lowest at slow, highest at fast; the limit of 3 mV is set at slow |
| Comparator offset change over 0.25 to 0.6 V, any seed | 0.21 | 0.24 | 0.24 | mV | extracted, comparator_offset, 30 seeds a corner |
| Comparator decision time at 1.2 mV | 3.17 | 3.85 | 7.54 | ns | extracted, comparator_speed of signoff/comparator.toml (7.52 ns at slow in signoff/sar_adc.toml) |
| Top-plate parasitics, share of the array | 0.71 | 0.84 | 0.99 | % | extracted leaves with top-level wires from the floorplan, top_plate |
| Supply current, analog and kit buffers, 200 kS/s, calibration off | 5.33 | 7.87 | 10.86 | uA | extracted, converter_dc (logic core excluded); see Power and power-down |
| Logic core power at 3.2 MHz | 2.39 | 4.34 | 5.16 | uW | flow, the routed logic at logic_bench's activity, ss 1.44 V -40 C, tt 1.8 V 25 C and ff 1.95 V -40 C views |
| Reference current | 0.67 | 0.78 | 0.91 | uA | extracted, converter_dc, the mean over its 17 DC inputs from -0.65 to 0.65 V; it depends on the codes converted (0.90 at tt in power_supply, one 0.1 V input, calibration on) |
| Bias start-up, worse of ramp and zero-current start | 0.90 | 1.48 | 5.47 | us | extracted, bias_startup; 0.075, 0.11 and 0.33 us after pd falls |
| First valid after reset release | | 10.13 | | us | extracted, converter_dc (valid at 10.63 us, reset released at 0.5 us); 35.13 us with cal_en high |
| Largest sampling-switch device voltage, 1.95 V supply | | 1.959 | 1.981 | V | extracted, bootstrap_stress at fast and at slow; out of reach against 1.95 V |
| Area: comparator with its trim, bias, array, switch, drivers, decoupling | | 5560, 2924, 6393, 1249, 206, 8417 | | um2 | layout, each block's own configuration |
| Drawn area, both sides' leaves and the routed logic (8896 um2) | | 41492 | | um2 | layout/floorplan.py |

The figures come from `signoff run signoff/sar_adc.toml` and `signoff run signoff/comparator.toml` as `.ci/run` makes them on a clean clone (commit bc29958). Min and Max are the smallest and largest of tt, slow and fast unless the row says otherwise.

## Background offset calibration

With cal_en high the logic clocks the comparator once more in cycle 15 of every conversion, while connect is low, so the gates are shorted and cut off from the top plates near the common mode where the conversion ended (0.254 V at tt in the model). The decision says on which side of zero the trip point lies, and the trim in the comparator moves it.

- **Trim.** trim[6] is the sign and trim[5:0] a binary magnitude, s = +trim[5:0] with the sign high and -trim[5:0] with it low. Each step injects one unit of about 16 nA (tt) into one of the preamplifier's diode loads and moves the trip point by s steps. The middle code 7'b1000000 injects nothing.
- **Search.** After the release of rst_n, or when cal_en rises, the first six conversions' decisions move s by 32, 16, 8, 4, 2 and 1 from zero. valid stays low for those six conversions, so the first code comes with the seventh (35.63 us after a release at 0.5 us in converter_dc).
- **Tracking.** Each later decision counts up or down, and at plus or minus 2 the trim moves one step and the count clears. The trim changes only at the falling edge of cycle 15.
- **cal_en low.** The trim returns to the middle code at the next cycle 15. The specification's offset rows are measured there.

| Parameter | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|
| Trim step, largest between adjacent codes | 0.163 | 0.193 | 0.235 | mV | extracted, comparator_trim |
| Trim range, the smaller full-trim shift | 10.12 | 12.05 | 14.72 | mV | extracted, comparator_trim |
| Smallest trim step over the mean step | 0.930 | 0.965 | 0.966 | | extracted, comparator_trim (monotonic at every code) |
| Full-trim shift change over 0.25 to 0.6 V | 0.48 | 0.66 | 0.81 | mV | extracted, comparator_trim |
| Noise added by the trim, rise of the noise total at full trim | 0.0060 | 0.0073 | 0.0092 | mV rms | .noise estimate, extracted, noise |
| Loop on transistors, largest trip point of the settled codes | 0.128 | 0.153 | 0.165 | mV | extracted, calibration_loop, zero input |
| Loop on transistors, conversions to a settled trim | | 6 | | | extracted, calibration_loop, every corner |
| Residual offset, mean over the settled conversions | | | 0.008 | mV | model, model_dnl, 40 seeds a corner |
| Largest trip point of the codes the settled trim visits | 0.35 | 0.50 | 0.69 | mV | model, model_dnl, 120 seeds (typ is the mean) |
| Trim within one step of the best code, share of the settled conversions | 89.6 | 97.0 | 99.5 | % | model, model_dnl, 120 seeds (typ is the mean) |
| Largest offset over 0.25 to 0.6 V after calibration | | 0.07 | 0.33 | mV | model, model_dnl, 120 seeds (typ is the mean); 6.15 mV untrimmed |
| Conversions from rst_n to a settled trim | 6 | 6.6 | 12 | | model, model_dnl, 120 seeds (typ is the mean) |
| Offset error of the endpoint fit, 3 mismatch seeds at slow | 0 | | 0 | LSB | extracted, converter_dc with cal_en high; 0 to 1 LSB with it low |
| Trim of the 3 seeds, transistors and model | | -5, 9, 3 and -6, 9, 1 | | steps | extracted and model, converter_dc with cal_en high, transistors first |

![Calibration](datasheet_calibration.png)

Left, the trim from the release of rst_n: the transistor loop at each corner (calibration_loop, extracted comparator and bias, logic in d_cosim, zero input), and five model seeds a corner from model_dnl. The dotted line is the end of the search. Right, the largest offset over 0.25 to 0.6 V common mode of each of the 40 model seeds a corner before and after calibration, each seed with its own untrimmed offsets from comparator_offset on the extracted comparator. The dashed line is the 1 mV limit.

## Power and power-down

The preamplifier's 10 uA tail runs only around each decision. comp_enable, the logic's window, rises at the falling edge that switches the plates, 156 ns before the comparator clock, and the comparator switches the tail off as soon as its latch completes, a few ns after the rising edge. With calibration on that is 11 windows of about 165 ns in a conversion. The logic clocks each register group only in the cycles where it changes, through six kit clock gates on one clock buffer.

pd high stops clk at the input gate, so nothing toggles inside while the clock keeps running outside. It turns off the bias core, its start-up stack and its output, holds ibias at vdd so that every mirror in the comparator is off, and clears the logic with sample, connect and comp_enable low. The trim is kept. After pd falls, the bias restarts in well under a microsecond and the logic runs one conversion with valid low, so the first valid code comes about 10 us later.

| Parameter | Min | Typ | Max | Unit | Source and run |
|---|---|---|---|---|---|
| Supply current over whole conversions, calibration on, transistors | | 8.53 | | uA | extracted, power_supply at tt, conversions 7 and 8 after reset |
| of which the comparator with its 1 uA reference | | 7.63 | | uA | same run, the comparator's own vdd |
| of which the bias core | | 0.61 | | uA | same run |
| of which the switches, buffers and clock gates | | 0.29 | | uA | same run, the rest |
| Logic core at its own bench's activity | | 2.41 | | uA | flow, flow/logic_power.sh at the typical view (tt, 1.8 V, 25 C), over 1.8 V |
| Whole converter, vdd | | 10.94 | | uA | the two above; limit 11 |
| Logic core power at the slow and fast views | 2.39 | 4.34 | 5.16 | uW | flow, logic_flow (ss 1.44 V -40 C and ff 1.95 V -40 C; typ at tt) |
| Reference current, same conversions | | 0.90 | | uA | extracted, power_supply |
| Power-down current, vdd and vref, clk running at 3.2 MHz | 0.0051 | 0.0051 | 0.131 | uA | extracted, power_down, 4 to 6 us after pd rises, with the logic's leakage (0.0008 uA); 0.0072 at slow, max at fast; limit 0.1 at tt |
| Wake-up, pd falling to the first valid code | 9.97 | 9.97 | 9.97 | us | extracted, power_down, that code equal to the one before pd rose; limit 20 at slow |
| Figure of merit, P / (2^ENOB fs) | | 122 | | fJ per step | P = 10.94 uA at 1.8 V (19.7 uW) from power_supply at tt, ENOB 9.65 from model_sine at tt (2^ENOB = 804), fs = 200 kS/s |

The power-down current at fast is leakage of the comparator's minimum-length devices at 70 C. Without the per-decision window and the gated clocks the converter took 14.0 uA on transistors plus 6.8 to 10.4 uA of logic at the timer's default activity.

![Comparator current](datasheet_power.png)

The comparator's vdd current over the last whole conversion of power_supply at tt (extracted, calibration on), as a 20 ns running mean, with comp_enable and the comparator clock below it. The tail runs at about 10 uA from each falling edge to the latch's completion, and only the 1 uA reference runs between.

## Curves

The script doc/plots.py draws these from the run folders of `signoff run signoff/sar_adc.toml` (`make plots`).

![DC transfer and code error](datasheet_dc.png)

DC transfer of the transistors at the three corners, and the code error against the endpoint line, with the model's codes on the same inputs (crosses). Every leaf block is extracted, and the model takes its parameters from the same runs' block runs.

![DNL and INL](datasheet_linearity.png)

DNL and INL of the model at slow for the seed with the largest DNL of the 40 in model_dnl, each seed with its own extracted comparator mismatch and the extracted arrays' capacitor draws.

![Spectrum](datasheet_spectrum.png)

Model spectrum of the -0.5 dBFS sine at the three corners, 4096 points.

![Comparator offset](datasheet_offset.png)

Offset of the extracted comparator over the 30 seeds of the offset rows at slow, at 0.25 and 0.6 V common mode.

## Layout

Every leaf block is drawn by a klayout.db script in layout/, and each has its own configuration in signoff/ that checks DRC in KLayout and Magic and LVS, and judges one row on the extracted block.

![Floorplan](floorplan.png)

layout/floorplan.py (`make floorplan`) places the blocks' outlines from their GDS as the top level would: the two arrays mirrored about the comparator, the bias block above it, each switch above its array's top-plate pin, the drivers under each array's bottom-plate buses, the decoupling between the driver rows and the routed logic below. The top level itself is not drawn. The script prints the top-level wire lengths behind the estimated loads of cells/sar_adc.sp: 121 um of met4 for each top plate (9.4 fF) and 2.7 to 5.9 um of met2 for each bottom plate (0.2 to 0.5 fF).

![Comparator layout](comparator_layout.png)

The comparator (layout/sar_comparator.py): common-centroid input pair (ABBA over BAAB) with dummies at each row end, mirrored loads and latch.

![Array layout](cdac_layout.png)

The capacitor array (layout/sar_cdac.py, doc/cdac.md): 512 units in quads of four on a shared plate, every group common-centroid about the centre, a ring of dummies, the top plate on met4 over the array and the bottom-plate buses under the lower ring.

![Sampling switch layout](bootstrap_layout.png)

The sampling switch (layout/sar_bootstrap.py, doc/bootstrap.md): the boost capacitor over the floating n-well of xcharge and xgate_on, the sample filter over the gates it drives, in on the left and out on the right.

![Plate drivers layout](plate_drivers_layout.png)

The plate drivers (layout/sar_plate_drivers.py, doc/plate_drivers.md): the kit inverters on a vref n-well with the lvt pull-ups above them, outputs b8 to b0 along the upper edge.

![Reference decoupling layout](vref_decap_layout.png)

The reference decoupling (layout/sar_vref_decap.py, doc/vref_decap.md): nine cap_mim_m3_1 under nine cap_mim_m3_2, vref on the middle plates.

## Carrying monotonic switching to this kit

Monotonic switching was first shown with small custom capacitors and thin-oxide devices. Here it meets the kit's MIM capacitors, 1.8 V devices at up to 1.95 V, a 0.7 V reference rail and standard cells with high-threshold PMOS. These are the changes, with the reason for each.

- **MIM units and their statistics.** The unit is a 2 um by 2 um cap_mim_m3_1, near the smallest that the kit's models and rules serve well, and about 9.2 fF at tt (7.5 fF at fast and 11.2 fF at slow, from the AC run of the noise bench). Monotonic switching needs only 512 units a side for 10 bits, so each array is 4.7 pF at tt and kT/C noise is 0.04 mV, far below the comparator's. Every unit is its own instance, because copies made with m share one mismatch draw, and the model_dnl seeds take their steps from those draws.
- **Gates kept off the top plates while sampling.** The comparator pair is large for offset (145 um2 a device, about 0.37 pF of gate a side). On the top plates it would take 10 % of the array, shrink the full scale by as much, and return an input-dependent gate charge as INL. Input switches cut the gates off and short them together while sample is high, and join them to the plates after the switches open. The gates then dilute the held signal by 5 to 8 % (D = 1.05 to 1.09), the same for every step, so full scale keeps within 0.5 % of 1.4 V, and the dilution moves to the comparator's offset and noise in the model.
- **1.8 V devices and a bootstrapped switch.** With inputs from 0.25 to 0.95 V and a 1.5 V supply, a plain nfet_01v8 switch leaves the top of the range with almost no overdrive. Each input is sampled by an nfet_01v8 whose gate a 200 fF MIM lifts to vin plus about 0.9 vdd. Every device is held to |Vgs|, |Vgd| and |Vds| of at most 1.95 V, with the boosted gate-to-body excepted while the channel is inverted. The kit cells driving sample overshoot their rail, so sample reaches the switch through 15 kOhm and 100 fF.
- **Plate drivers on a 0.7 V rail.** The bottom plates swing between vss and vref, so their drivers run from vref. The kit inverters pull down well, but their pfet_01v8_hvt passes only nanoamps at a 0.7 V rail (3.5 nA at a 0.1 V drop at ss, 0 C), so a pfet_01v8_lvt beside each inverter pulls the plate back to vref. The 256-unit group takes an inv_4. While a large group switches, the top plate dips to within 36 mV of vss at slow (extracted); no junction is forward-biased.
- **The comparator's common-mode range.** The top plates' common mode falls from 0.6 to about 0.25 V in every conversion, so an offset that moves with common mode becomes a code-dependent error. The preamplifier takes a pfet_01v8_lvt pair with its n-well on vdd, whose body effect keeps it in saturation at 0.25 V at the fast corner, and nfet_01v8_lvt diode loads. The offset moves by at most 0.31 mV over the range (90 seeds over the three corners). With cal_en high the background calibration trims it out (see Background offset calibration), and with cal_en low the converter's offset is the comparator's.
- **Reference decoupling on chip.** The arrays draw their charge from vref in the first decisions. About 30 pF of stacked MIM on vref (26.4 pF at the capacitor-low corner) keeps the reference within a fraction of an LSB through the 10 Ohm source.
- **Decisions at the falling edge.** The comparator evaluates while clk is high, and the logic stores each decision and switches its group at the falling edge, which leaves the plates half a period (156 ns) to settle before the next evaluation.

## Limits

- The noise figures are estimates from .noise (the preamplifier biased with the latch in reset, and the latch at the start of evaluation, band-limited to its integration time). ngspice devices are silent in transient, so no transient run carries noise, and the model's noise comes from that estimate.
- The SAR logic runs in d_cosim and draws nothing in ngspice. Its power comes from OpenSTA on the routed block with its extracted parasitics, at the activity of logic_bench run on the routed netlist with the kit's Verilog models. Those models carry no delays, so glitches are not counted. The total at tt uses the kit's typical view, and the slow and fast views are the nearest ones to the converter's corners (ss, 1.44 V, -40 C and ff, 1.95 V, -40 C).
- The supply current is measured at tt without mismatch, where the settled trim sits within one step of the middle code. The trim is not gated with the tail, so a seed whose trim sits far from the middle draws up to about 1 uA more (63 units at full trim).
- The noise estimate weights the preamplifier's output density by a single pole switched on at the falling edge before the decision. The switch-on itself is a large-signal event that .noise does not see.
- Every leaf block is drawn and extracted with capacitance only, but the top level is a schematic whose wires are estimated from the floorplan. Magic's extraction counts the met4 over each array plate through the capm, 0.68 fF a unit, which scales every group alike and raises the array by about 7 %.
- The kit models no dependence of mismatch on back bias, which matters for the pair with its n-well on vdd.
- The sampling switch exceeds 1.95 V at the edges of sample (1.9590 V at fast, 1.9809 V at slow with a 1.95 V supply, extracted). The limit is out of reach at a 1.95 V supply and stays printed and listed in signoff/pending.
- The 2 mV stretch goal for the offset sigma is not held over a larger draw of seeds (doc/comparator.md).
- The model holds each step at its value measured from the common mode and samples ideally. The transistor runs carry the rest, and model_difference_lsb is the check.
- The calibration's 40-seed figures come from the model, with each seed's untrimmed offsets from comparator_offset and its trim steps from operating points of its own comparator. The transistors show the loop at each corner without mismatch, and the converter with calibration on the three mismatch seeds at slow.
- The residual offset row takes the mean trip point over the settled conversions. The trim walks one or two steps around the best code with the comparator's noise, which the model's SNDR includes (0.4 to 0.6 dB below the uncalibrated model of 446104f).
- The trim bench runs without mismatch. The trim units' current sigma is about 9 % a unit from the kit's matching constant, which could leave a step back at the major carry on some seeds.
- The offset sigma over the offset rows' 30 seeds, with the trim at its middle code, is 1.90 to 2.43 mV, against 2.34 to 3.06 mV before the duty-cycled tail and 1.82 to 1.95 mV before the trim. Each added device shifts the draws of every seed, so these samples differ from one stage to the next, and the offset bench decides on a tail that has run since its start: the drop is not a design gain. A second draw at slow gave 1.94 and 1.98 mV.
- The power-down current at fast, 0.13 uA, is subthreshold leakage of the comparator's minimum-length devices at 70 C (127 to 155 nA in an operating point of the comparator alone); only the typical figure is held to 0.1 uA.
- The logic's block was routed and timed on its own. It is not placed beside the analog blocks, and the flow's LVS step was not run.
