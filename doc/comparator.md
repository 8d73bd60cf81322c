# Comparator

All figures in this note are from the schematic (cells/sar_comparator.sp with its estimated wire loads), simulated by `signoff sim` on the benches named beside them. Nothing here has been extracted from a layout yet.

## Design

The comparator is a static preamplifier followed by a clocked StrongARM latch and an SR latch.

- Two nfet_01v8 input switches join the preamplifier gates to the top plates while connect is high. While connect is low a third switch shorts the gates together, so the pair's gate charge is the same on both sides each time the gates join the plates and each time they leave them.
- The preamplifier is a pfet_01v8_lvt pair with its n-well on vdd, loaded by diode-connected nfet_01v8_lvt devices. Its tail is a pfet_01v8_lvt mirror of 10 units from the diode-connected reference at ibias, into which the bias block sinks 1 uA.
- The latch is a PMOS-input StrongARM whose input gates are the preamplifier outputs. clk high is evaluate. In reset the tail switch is off and the latch outputs and the nodes under the input devices are cleared to vss.
- Each latch output drives one inverter and the inverters drive a NAND SR latch, so outp and outn keep the last decision while clk is low.
- Two pfet_01v8_lvt devices with source and drain on clk_b hang on the preamplifier outputs and cancel the latch kickback (see below).

outp high means that v(inp) > v(inn) was decided. A higher inp starves its pair device, so diode_p falls, the latch input on diode_p conducts more, and the latch output set rises first and sets outp.

### Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V |
| inp, inn | input | top plates, 0.25 to 0.6 V common mode |
| connect | input | high joins the gates to the top plates, low shorts them together |
| clk | input | high evaluates, low resets the StrongARM latch |
| ibias | input | drain and gate of the reference diode, 1 uA sunk by the bias block |
| outp, outn | output | SR latch outputs at vdd level, valid while clk is low |

### Kickback cancellation

When clk rises the latch tail moves from about 0.87 V to vdd, and the channel charge of the latch input devices is drawn from the preamplifier outputs. Without cancellation both outputs rose by 270 mV at fast, above the pair's common source at 0.25 V common mode, and the offset at that common mode moved by up to 2 mV. The cancelling devices are two thirds of the latch input area, because the input channel forms in saturation. Their channel disappears as clk_b falls just before the latch tail rises, so the outputs first dip and then return near their rest level, and the pair stays in saturation through the decision.

## Sizing

| Device | W/L (um) | Reason |
|---|---|---|
| Pair (xpair_p, xpair_n) | 69/2.1, nf 6 | 145 um2 for 1.3 mV of pair offset sigma, W/L of 33 so that VSG lifts the pair source at 0.25 V |
| Loads (xload_p, xload_n) | 6/5 | VEBn near 0.25 V, as large as the pair margin at fast allows, 30 um2 |
| Tail (xtail) | 200/2, nf 20 | W/L of 100 for a VSDsat of 65 to 100 mV, long for a flat current over common mode |
| Reference (xreference) | 20/2, nf 2 | one tenth of the tail |
| Latch inputs | 24/1.5, nf 4 | 36 um2, their offset is divided only by the preamplifier gain |
| Kickback cancelling | 16/1.5, nf 4 | two thirds of the latch input area |
| Latch cross-coupled | PMOS lvt 4/1, NMOS 2/1 | 1 um long for matching |
| Input switches | 2/0.15 | 6.4 kOhm at 0.6 V and slow, about 2 ns with the gates |

The pair and load were sized from

    sigma^2 = 2 [AVTp^2/(Wp Lp) + (VEBp/VEBn)^2 AVTn^2/(Wn Ln)] + sigma_latch^2 / A^2

with AVTp = 10.89 mV um (pfet_01v8_lvt), AVTn = 5.456 mV um (nfet_01v8_lvt) and A = gm_p/gm_n, which SAR ADC architecture (Blocks and budgets) writes as VEBn/VEBp. The pair gives 1.28 mV. The measured static gain A is 1.39 to 1.73 (comparator_headroom), so the load gives 0.82 to 1.02 mV and the latch input pair, 2 x 10.89^2 / 36 um2 = (2.57 mV)^2 at the latch, gives 1.48 to 1.85 mV. The static estimate at slow is therefore 2.4 mV. The measured sigma is lower (1.6 mV at slow). We have not separated the causes. A likely one is the dip described above, during which the loads are off and the preamplifier outputs integrate the pair's differential current, so the latch sees more than the static gain.

The gain is below the 2.5 to 3 that SAR ADC architecture (Blocks and budgets) assumes. In weak inversion gm_p/I cannot exceed 1/(n UT), so A is at most VEBn/(2 n UT). At fast the pair source at 0.25 V common mode sits only about 0.78 V up, and the load's VGSn must stay 100 mV plus the pair's VSDsat below it. That leaves VEBn near 0.25 V and A near 1.7 at fast. We kept the headroom and made the latch larger instead.

The headroom margins are

    pair margin = vcm + VSGp - VGSn - VSDsat,p
    tail margin = vdd - vcm - VSGp - VSDsat,t

with the well on vdd adding body effect to VSGp, most at the low common mode.

## Noise

ngspice devices are silent in transient, so the comparator noise is an estimate from .noise. The preamplifier is biased as between two decisions (gates joined, latch in reset). Its differential output noise is integrated from 10 Hz to 10 GHz and divided by the gain from the gates at 1 kHz. The noise bench then refers it to the converter input by the dilution (Ca + Cg)/Ca, where Cg is the comparator's input capacitance and Ca the array's, both from an AC current at 1 MHz at that corner, and adds sqrt(2kT/Ca). Cp is left out, which overstates the dilution and the sampling noise. kT comes from the 4kTR density of a plain resistor in the same deck, which also checks that the Sparse solver is in use. The latch's own noise is not included, because the latch is in reset at the operating point.

## Results

Each row is one `signoff sim signoff/sar_adc.toml BENCH --corner C` run with the bias block (cells/sar_bias.sp) supplying ibias. Offset statistics are over the 30 fixed seeds of the offset rows, with mismatch. The other benches are nominal.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| offset_low_cm_mv, sigma (mV) | 1.63 | 1.58 | 1.97 | 3 at slow |
| offset_high_cm_mv, sigma (mV) | 1.67 | 1.63 | 2.00 | 3 at slow |
| cm_shift_mv, largest of 30 (mV) | 0.146 | 0.134 | 0.146 | 1 |
| decision_ns (ns) | 2.63 | 4.49 | 2.34 | 30 at slow |
| tail_margin_mv (mV) | 486 | 159 | 706 | 100 at slow |
| pair_margin_mv (mV) | 245 | 309 | 126 | 100 at slow |
| comparator_mv (mV) | 0.167 | 0.183 | 0.168 | |
| sampling_mv (mV) | 0.042 | 0.036 | 0.050 | |
| total_mv (mV) | 0.184 | 0.197 | 0.191 | 0.48 |
| gate_ff (fF) | 344 | 339 | 373 | |
| dilution | 1.073 | 1.059 | 1.097 | |
| preamp_pole_mhz (MHz) | 16.5 | 14.1 | 18.6 | |
| tail_current_ua (uA) | 10.2 | 7.5 | 13.7 | |
| gain_low_cm, gain_high_cm | 1.62, 1.56 | 1.46, 1.39 | 1.73, 1.73 | |

The preamplifier pole of 14 MHz at slow is a time constant of 11 ns, which the settling half period must allow for after each plate switch.

We also ran these outside the three corners, once each:

| Case | Bench | Result |
|---|---|---|
| slow at 1.4 V | comparator_speed | decision_ns 6.10 |
| slow at 1.4 V | comparator_headroom | tail_margin_mv 81, pair_margin_mv 294 |
| fast, 70 C, 1.5 V | comparator_headroom | tail_margin_mv 340, pair_margin_mv 68 |
| fast, 70 C, 1.5 V | comparator_offset, 10 seeds | sigma 1.8 mV, largest cm_shift_mv 0.12 |
| slow, 0 C, 1.95 V | comparator_headroom | tail_margin_mv 520, pair_margin_mv 370 |
| slow and fast, first decision on 0.7 V the other way | comparator_speed with a larger first step (scratch copy) | decision_ns 4.51 and 2.34, same as after 20 mV |

At fast, 70 C and 1.5 V the pair keeps only 68 mV beyond saturation at 0.25 V, because the lower supply takes body effect off the pair. The offset change with common mode stays small there, since the kickback dip holds the pair in saturation during the decision.

The supply current at tt, with the bias block, the clock gate and the output buffers of the testbench, is 11.6 uA with the clock stopped and 14.2 uA with a decision in every 312.5 ns cycle (scratch deck, not a bench). The converter clocks the comparator in 10 of 16 cycles, so the dynamic part is about 1.6 uA.

## Benches

- comparator_offset bisects the trip point of v(inp) - v(inn) at 0.25, 0.35, 0.45 and 0.6 V in 12 decisions each, within plus or minus 25 mV. Every decision is its own transient in which connect rises at 5 ns and clk 75 ns later, so connect toggles once per decision. The inputs come through 1 kOhm onto a sar_cdac each.
- comparator_speed finds the trip point at 0.25 and 0.6 V in the same way and then times four decisions at 1.2 mV either side of it. A first decision on 20 mV the other way makes sure that the timed one moves the SR latch.
- comparator_headroom sweeps the common mode at DC with the gates joined and the latch in reset. VSDsat comes from replica devices biased from the block's nodes through voltage-controlled sources, so the replicas must follow xtail and xpair_p.
- The offset and speed benches set reltol=1e-5 and vntol=1e-8. At the default tolerances a 0.4 mV input was decided wrongly at slow.

## Open items

- Not yet run: the extracted layout, crossings beyond the cases listed above, and the whole converter with this comparator.
- The latch's own noise is not in the .noise estimate. It is divided by the preamplifier gain of 1.4 to 1.7 and has not been bounded yet.
- The preamplifier gain is lower than budgeted, so the latch carries more of the offset budget than planned.
- The kit models no back-bias dependence of threshold mismatch, so cm_shift_mv excludes it.
