# Bootstrapped sampling switch

sar_bootstrap connects the converter input to the top plate of its CDAC while sample is high and isolates it while sample is low. The sampling device is a single nfet_01v8 whose gate is lifted to vin plus about 0.9 vdd in track by a 200 fF cap_mim_m3_1, so its on-resistance hardly depends on the input. On the extracted layout at the fast corner every terminal pair of every device stays within 0.7 mV of the supply in steady track and hold, and within 9 mV of it through the edges of sample. The block is drawn (Layout). The sections from Stress rule to Other checks describe the schematic as it stood before the layout, with estimated wire loads, and Layout gives the drawn block against the present schematic.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V |
| sample | input | vdd logic from a sky130_fd_sc_hd__buf_2, high for track, drives only a resistor |
| in | input | converter input, 0.25 to 0.95 V in use, from a 1 kOhm source |
| out | output | CDAC top plate, about 4.7 pF |

## Operation

sample reaches the cell through a 15 kOhm res_high_po into 100 fF (sample_slow), so every edge inside the cell takes about 1.5 ns. xkick, xrelease and the local inverter that makes sample_n are driven from sample_slow.

In hold the bottom plate of the boost capacitor (bottom) is held at vss by xbottom_reset and its top plate (top) is charged to vdd by xcharge. The gate node (gate) sits on bottom through xdischarge, so the sampling device is off.

When sample rises, xrelease lets go of control and xkick pulls it down to bottom. xgate_on then connects top to gate, which takes its charge from the boost capacitor and rises to about 0.9 vdd. xbottom_in then feeds vin into bottom through an 80 kOhm res_high_po, and bottom, top and gate rise together by vin. xfollow carries control along with bottom once vin is above what xkick can pass (vdd - VT).

When sample falls, xrelease pulls control back to vdd. xdischarge empties gate into bottom while xbottom_reset empties bottom into vss, and xcharge recharges the boost capacitor for the next track. As sample_n rises, xcompensation (drain and source on out) takes back part of the channel charge that xsample leaves on out.

These choices keep every pair at or near the supply:

- The bottom plate follows vin with a time constant of about 20 ns (80 kOhm and the 200 fF xbottom_load), slower than the top plate settles through the sampling device. The gate therefore never leads the top plate by much more than the boost, even when the top plate starts at the other end of the range.
- The gate is discharged into the bottom plate, not into vss, so it never falls more than the boost below top. The discharge device is gated by control, which sits on bottom in track, so no pair sees vin + vdd.
- xcharge and xgate_on have their n-well on top. Control is pulled to bottom rather than vss, so xgate_on never sees more than the boost across its gate.
- The filter on sample keeps the 25 mV overshoot of the kit buffer off every gate of the cell, and its slower edges couple far less into control, sample_n and gate.
- xinput_load (1 pF on in) absorbs the charge that the gate overlaps of xsample and xbottom_in push into the 1 kOhm source when the gate rises or the input steps.
- xcompensation keeps a sampled 0 V above vss, so the held value and an input at vdd never span more than the supply.

xbottom_load also keeps the floating boost pair near vss at the start of track. Without it the charge that gate takes from top, and the charge that xkick dumps from control, moved bottom by 0.15 to 0.2 V and pushed several pairs to 2.1 V at fast.

## Stress rule

The rule is |Vgs|, |Vgd| and |Vds| of every device at most 1.95 V in track and hold at a 1.95 V supply, edges included. Gate-to-body is excepted for every device whose gate is the boosted gate (xsample, xbottom_in and xfollow) while its channel is inverted, because the oxide then sees the gate-to-channel voltage, which lies between Vgs and Vgd, and those two are held by the rule. Their gate-to-body reaches vin + 0.9 vdd, 3.68 V in the fast run under Results (boosted_gate_body_max_v). Over steady track, while that gate is above vdd, it stays at least 1.56 V above every drain and source of the three devices at fast (boosted_overdrive_min_v, 0.70 V at slow), several threshold voltages, so the channels are strongly inverted. We keep these devices in the substrate rather than move their bodies onto the bottom plate, which would need an isolated p-well under each and would add its junction to the bottom plate. The drains on gate and the n-well on top are reverse-biased junctions of up to 3.7 V, well below the 11.7 V breakdown that the kit models for n+ to p-well.

On the schematic with estimated wire loads at fast, the largest pair over the whole run is 1.9534 V (pair_max_v), against 2.019 V before the filter. What remains comes from the cell's own CMOS edges, read from the waveforms of a scratch copy of the bench at fast:

| Event | Pairs | Beyond the supply |
|---|---|---|
| sample rises: xrelease and the inverter's PMOS push control and sample_n above vdd before xkick and xinverter_n pull them down | control to bottom and gate, sample_n to vss, bottom and out | 3.4 mV for 0.5 ns |
| sample rises: control falling pulls gate below vss before xgate_on charges it | gate to top | 1.0 mV for 0.3 ns |
| sample falls: the falling gates of xkick and xrelease push control below vss | control to vdd | 1.5 mV for 0.35 ns |
| sample falls: the kit buffer's overshoot passes the filter, then sample_n dips below vss | sample_slow to vss, sample_n to vdd | 1.3 mV for 0.1 ns, 1.2 mV for 0.2 ns |
| the input steps from vdd to 0 in hold: the overlaps of xsample and xbottom_in pull gate below vss | gate to vdd and to out | 1.2 mV for 2.5 ns |
| gate rises with out at 0 and in at vdd | in to out | 0.4 mV for 0.1 ns |
| bottom rises early in track: xkick and xrelease couple it into sample_slow through the filter | sample_slow to vss | 0.8 mV 15 ns into track, 0.1 mV after 50 ns |

A CMOS gate overshoots the rail it leaves by its gate-drain coupling times the slope of its input times the resistance that holds its output, so these excursions shrink with slower edges but never vanish (the kit buffer itself overshoots by 25 mV). A 4 ns filter brought pair_max_v down to 1.9514 V, but 3 of 10 seeds reached 1.968 V and the pedestal stepped by 0.5 mV across the input range at slow. The 1.95 V limit is therefore met in steady track and hold only to within 0.1 mV (steady_pair_max_v), and at the edges to within 3.6 mV.

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| xsample | nfet_01v8 1/0.15 | settles 4.7 pF from 1 kOhm to 0.1 LSB within 0.21 us at slow, adds under 1 fF to out |
| xcompensation | nfet_01v8 1/0.15, drain and source on out | same size as xsample, holds a sampled 0 V above vss |
| xinput_load | cap_mim_m3_1 22 x 22 | about 1 pF on in |
| xboost | cap_mim_m3_1 10 x 10 | about 200 fF, ten times the gate node, boost about 0.9 vdd |
| xbottom_load | cap_mim_m3_1 10 x 10 | about 200 fF on bottom, sets the 20 ns time constant and damps kicks |
| xbottom_resistor_1 to _4 | res_high_po 0.35/21.5 each, in series | about 80 kOhm, drawn as four strips |
| xbottom_in | nfet_01v8 0.5/0.15 | feeds vin to bottom through the resistor |
| xbottom_reset | nfet_01v8 1/0.15 | empties bottom about as fast as gate falls |
| xcharge | pfet_01v8 0.42/0.15, well on top | recharges the boost capacitor in hold |
| xgate_on | pfet_01v8 0.5/0.15, well on top | charges gate in a few ns |
| xsample_resistor | res_high_po 0.35/16 | about 15 kOhm |
| xsample_load | cap_mim_m3_1 7 x 7 | about 100 fF, 1.5 ns edges with the resistor |
| xkick | nfet_01v8 0.5/0.15 | pulls control to bottom |
| xfollow | nfet_01v8 0.42/2 | carries control above vdd - VT, weak so xrelease wins in hold |
| xrelease | pfet_01v8 0.5/0.15 | holds control at vdd in hold |
| xdischarge | nfet_01v8 0.5/0.15 | empties gate into bottom |
| xinverter_n, xinverter_p | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | local sample_n |

The n-well of xcharge and xgate_on (17 um2, on top) has no device of its own in the schematic, because LVS cannot match its junction to the substrate. Magic extracts it as a capacitance from top to vss. The estimated wire loads that the schematic carried before the layout (2 fF on gate and top, 4 fF on bottom, 1 fF on control) and a pd2nw diode for the well are gone, since extraction now gives those loads.

## Testbench

bootstrap_stress runs at the corner's own supply through four conversions of 5 us with 0.94 us of track. sample comes from a kit buffer fed through 50 Ohm with 1 ns edges, every input comes through 1 kOhm, and every out carries a 4.7 pF cap_mim_m3_1 to a decoupled vref plus a shorted nfet_01v8 2/0.15 that stands in for the junction of the comparator's input switch.

- Instances at 0, 0.95 V and vdd sit at the opposite rail (vdd, vdd and 0) for two tracks, move to their target 20 ns into the second hold and go back 20 ns into the third hold. The fourth instance does the same from 0.25 to 0.95 V, inside the input range.
- All supplies and sample come up together at time zero, so the first track runs with empty boost capacitors.
- A fifth switch stays in hold while its out is ramped from 0.25 to 0.95 V in 1 us, which gives the capacitance the switch adds to the top plate.

The bench prints, for every device, the largest |Vgs|, |Vgd| and |Vds| over all four instances in track and in hold (m_DEVICE_PAIR_max_track_v and _hold_v). Each window starts at an edge of the buffer input, so the edges are included. pair_max_v is the largest of them all over the whole run, power-up included, and is the figure judged against 1.95 V at fast and at slow, both with a 1.95 V supply. steady_pair_max_v leaves out the first 50 ns after each edge. boosted_gate_body_max_v is the largest gate-to-body voltage of xsample, xbottom_in and xfollow, and boosted_overdrive_min_v the smallest voltage from their gate to any of their drains and sources over steady track, from the second track on, while the gate is above vdd. settle_error_mv is the error at the end of the third track, droop_mv the change of the held value from 50 ns into the third hold over 3.4 us, with the input back at the opposite rail. One run takes 5 to 6 s of wall time at fast.

bootstrap_settling holds one switch with the same source, buffer and top-plate load, and gives the block's own row (signoff/sar_bootstrap.toml). The switch first holds for 0.5 us so that its boost capacitor charges, then tracks 0.25 V as a preset. Two tracks of 0.9375 us follow, to 0.95 V from a top plate at 0.25 V and back, and the input moves 20 ns into each hold. settling_lsb is the larger |v(out) - input source| just before the buffer input falls, in LSB of 1.367 mV, with error_high_mv and error_low_mv behind it. reach_high_ns and reach_low_ns give the time from the start of each track to 0.1 LSB.

## Results (schematic with estimated wire loads)

From `signoff sim signoff/sar_adc.toml bootstrap_stress --corner tt,slow,fast -j 2`, run on the schematic before the layout, with its estimated wire loads and well diode. The last two columns add `--at vdd=1.4` at slow and `--at vdd=1.5` at fast.

| Figure | tt | slow | fast | slow, 1.4 V | fast, 1.5 V |
|---|---|---|---|---|---|
| settle_error_mv | 0.00007 | 0.00004 | 0.0057 | 0.00004 | 0.0032 |
| recovery_error_mv | 0.00007 | 0.00004 | 0.0056 | 0.00004 | 0.0032 |
| droop_mv | 0.0066 | 0.0048 | 0.027 | 0.0045 | 0.019 |
| droop_in_range_mv | 0.0034 | 0.0030 | 0.0046 | 0.0030 | 0.0046 |
| pedestal_mv | 0.17 | 0.10 | 0.26 | 0.09 | 0.17 |
| vdd_current_ua | 0.014 | 0.0095 | 0.033 | 0.0097 | 0.014 |
| out_capacitance_ff | 3.39 | 3.33 | 3.19 | 3.13 | 3.00 |
| m_sample_vgs_in_range_max_track_v | 1.70 | 1.43 | 1.83 | 1.34 | 1.41 |
| pair_max_v | 1.816 | 1.576 | 1.9534 | 1.501 | 1.516 |
| steady_pair_max_v | 1.8007 | 1.5022 | 1.9501 | 1.4022 | 1.5001 |
| boosted_gate_body_max_v | 3.42 | 2.86 | 3.68 | 2.67 | 2.84 |
| boosted_overdrive_min_v | 1.31 | 0.70 | 1.56 | 0.55 | 1.15 |
| first_track_error_mv | 78 | 364 | 0.68 | 445 | 229 |

Settling reaches 0.1 LSB (0.137 mV) 90 to 114 ns into track at fast and 144 to 210 ns into track at slow, read from the waveforms of a scratch copy of the bench. Droop stays below 0.03 mV (0.02 LSB) with the full swing across the open switch at fast. The supply current, switching charge included, is 9.5 to 33 nA a switch, against the 1 uA that the supply budget sets for both switches. The sample buffer also charges xsample_load once a conversion, which we estimate at 100 fF times vdd at 200 kS/s, about 40 nA a switch at 1.95 V. The out-node capacitance is 3.19 fF at the capacitor-low corner, 0.07 % of the array. xcompensation adds about 2.5 fF of it.

At slow the largest pair, 1.576 V at a 1.5 V supply, comes from the hold edge with vin at vdd, where gate lags the falling bottom plate by 0.15 V more than the boost (read from a scratch copy of the bench). It stays far below the 1.95 V limit.

### Largest pairs at fast, 1.95 V (schematic with estimated wire loads)

From the fast run above, in volts. Track, then hold.

| Device | Vgs | Vgd | Vds | Vgs | Vgd | Vds |
|---|---|---|---|---|---|---|
| xsample | 1.9498 | 1.9500 | 1.9504 | 1.9510 | 1.9500 | 1.9498 |
| xcompensation | 1.9527 | 1.9527 | 0 | 1.9512 | 1.9512 | 0 |
| xcharge | 1.9500 | 1.9510 | 1.7295 | 1.9512 | 1.9510 | 1.7237 |
| xgate_on | 1.8473 | 1.9534 | 1.9510 | 1.8483 | 1.9512 | 1.9510 |
| xbottom_in | 1.9347 | 1.9500 | 1.9500 | 1.9286 | 1.9500 | 1.9500 |
| xbottom_reset | 1.9530 | 1.9529 | 1.9499 | 1.9500 | 1.9510 | 1.9499 |
| xkick | 1.9495 | 1.9504 | 1.9534 | 1.9508 | 1.9508 | 1.9503 |
| xfollow | 1.8473 | 1.9534 | 1.9534 | 1.9212 | 1.9512 | 1.9503 |
| xrelease | 1.9504 | 1.9504 | 1.9495 | 1.9500 | 1.9508 | 1.9515 |
| xdischarge | 1.9534 | 1.9534 | 1.8473 | 1.9503 | 1.9512 | 1.9212 |
| xinverter_n | 1.9508 | 1.9507 | 1.9530 | 1.9513 | 1.9512 | 1.9500 |
| xinverter_p | 1.9504 | 1.9507 | 1.9500 | 1.9500 | 1.9512 | 1.9512 |

### Other checks (schematic with estimated wire loads)

- Mismatch, `signoff sim signoff/sar_adc.toml bootstrap_stress --corner fast --samples 10 -j 2`: pair_max_v 1.9534 to 1.9536 V, steady_pair_max_v at most 1.9501 V, droop_mv at most 0.048 mV, pedestal_mv 0.25 to 0.26 mV, settle_error_mv at most 0.007 mV, boosted_overdrive_min_v at least 1.55 V.
- Pedestal against a DC input level, from a scratch deck with five switches sampled once and read 160 ns into hold: +0.02 to -0.11 mV at tt, -0.06 to -0.16 mV at slow and +0.17 to -0.04 mV at fast between 0.25 and 0.95 V. It is monotonic at tt and fast. At slow it runs -0.13, -0.16, -0.09, -0.06 and -0.06 mV from 0.25 to 0.95 V, so the two sides of a differential input differ by at most 0.11 mV. At full scale they differ by 0.13 mV at tt and 0.21 mV at fast, nearly in proportion to the input, which acts as a gain error. That deck is not part of the project.

## Layout

![sar_bootstrap layout](bootstrap_layout.png)

layout/sar_bootstrap.py draws the cell in 36.4 um by 34.3 um, 1249 um2 against the 1500 um2 budget. PMOS devices lie along the bottom edge with their gates up, NMOS devices above them with their gates down, and a channel of met2 tracks runs between the rows. The four MIM capacitors lie over the devices on met3 and met4.

- xboost sits at the lower right, directly over the n-well of xcharge and xgate_on. Its top plate drops from met4 straight onto the well's tap at the capacitor's lower edge, and its bottom plate leaves on the other side, where xbottom_load's top plate joins it.
- xsample_load lies over the local inverter, xkick and xrelease, and xsample_resistor runs up the left edge beside them, with sample at its upper end.
- xinput_load fills the upper left. in comes down the left edge from its plate, and out leaves at the right edge, so the input sits away from the boosted nodes.
- xbottom_resistor lies under xinput_load as four 21.5 um strips joined in metal, with both ends at the right. The schematic carries the same four strips.
- The gate track runs between two bottom tracks. sample_n has vdd and bottom beside it, and in keeps 1.2 um from its neighbours.

| Net | Label |
|---|---|
| vdd, vss, sample | met1 |
| in, out | met2, at the left and right edges |
| gate, control, bottom, bottom_feed, sample_n, sample_slow | met2 tracks |
| top | met1, the tap of the boosted well |

KLayout and Magic DRC are clean and LVS matches (`signoff run signoff/sar_bootstrap.toml`). Magic extracts the boosted well as area capacitance only (120 aF/um2, about 2 fF). The kit's pd2nw diode for the same well gives about 8 fF at 1.95 V, mostly sidewall. Added to the extracted netlist in a scratch run at slow, it delays 0.1 LSB by 6 ns (181 to 187 ns) and leaves settling_lsb unchanged. On the schematic it lowers pair_max_v by 3 mV at slow with a 1.95 V supply, so the extraction errs slightly toward faster settling and higher stress.

### Settling, schematic against extracted

From `signoff sim signoff/sar_bootstrap.toml bootstrap_settling --corner tt,slow,fast -j 2`, with and without `--schematic`. The row limit is 0.1 LSB.

| Figure | tt, schematic | tt, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| settling_lsb | 1.6e-5 | 1.7e-5 | 1.7e-5 | 1.7e-5 | 0.0018 | 0.0019 |
| error_high_mv | 1.6e-5 | 1.5e-5 | 2.3e-5 | 2.3e-5 | 0.00048 | 0.00057 |
| error_low_mv | 2.2e-5 | 2.3e-5 | 5.5e-6 | 5.5e-6 | 0.0025 | 0.0026 |
| reach_high_ns | 112 | 128 | 155 | 181 | 91 | 104 |
| reach_low_ns | 89 | 92 | 127 | 138 | 75 | 77 |

The error at the end of track is static (junction leakage through the 1 kOhm source), since every track reaches 0.1 LSB within 190 ns. The extracted gate and top wiring lowers the boost from 1.88 V to 1.82 V at slow with a 1.95 V supply, which accounts for the later settling.

### Stress, schematic against extracted

From `signoff sim signoff/sar_bootstrap.toml bootstrap_stress --corner fast,slow --at vdd=1.95 -j 2`, with and without `--schematic`, and the same at each corner's own supply. The schematic has neither wire loads nor the well diode.

| Figure | fast 1.95 V, schematic | fast 1.95 V, extracted | slow 1.95 V, schematic | slow 1.95 V, extracted | tt, extracted | slow 1.5 V, extracted |
|---|---|---|---|---|---|---|
| pair_max_v | 1.9626 | 1.9590 | 1.9771 | 1.9810 | 1.8241 | 1.6306 |
| steady_pair_max_v | 1.9501 | 1.9507 | 1.9757 | 1.9549 | 1.8026 | 1.5047 |
| boosted_gate_body_max_v | 3.79 | 3.65 | 3.82 | 3.71 | 3.40 | 2.86 |
| boosted_overdrive_min_v | 1.68 | 1.43 | 1.41 | 1.03 | 1.14 | 0.50 |
| settle_error_mv | 0.0053 | 0.0088 | 0.00005 | 0.00004 | 0.00017 | 0.00004 |
| droop_mv | 0.027 | 0.027 | 0.0063 | 0.0063 | 0.0066 | 0.0048 |
| pedestal_mv | 0.26 | 0.55 | 0.15 | 0.42 | 0.41 | 0.25 |
| vdd_current_ua | 0.032 | 0.044 | 0.014 | 0.026 | 0.024 | 0.021 |
| out_capacitance_ff | 3.19 | 5.93 | 3.62 | 6.83 | 6.38 | 6.55 |

The largest pair at slow with a 1.95 V supply, 1.9810 V, is gate to bottom (Vgs of xfollow, Vds of xdischarge) at the hold edge with vin at vdd. bottom falls through xbottom_reset, but xdischarge, whose gate is control at vdd, conducts only once bottom has fallen, so gate lags. The pair is above 1.95 V from 4.3 to 4.7 ns after the buffer input falls, and reaches 1.9585 V for an input at 0.95 V. The same edge gives 1.6306 V at slow with its own 1.5 V supply. With the gate track beside control and vdd, as first drawn, it reached 2.0099 V.

The largest steady pair (more than 50 ns from an edge) at slow with a 1.95 V supply, read from the waveforms of a scratch copy of the bench, is Vgs and Vgd of xkick and Vgd and Vds of xrelease, for an input at 0 V with the top plate already at 0 (the second track). At the start of track the gate takes its charge from the boost capacitor and pulls the floating bottom plate to -31 mV, 4 ns into track. bottom, and control through xkick, then return to vin through xbottom_in and xbottom_resistor with a time constant of about 29 ns, while sample_slow sits at vdd. The pair is 1.9633 V 20 ns into track, 1.9549 V at 50 ns, 1.9509 V at 100 ns and 1.9500 V at 200 ns. It needs an input at vss, so it does not occur within the 0.25 to 0.95 V input range. On the schematic the steady maximum is gate to in of xsample and xbottom_in instead (1.9757 V at 50 ns and 1.9771 V at 49 ns, above 1.95 V from 39 to 64 ns into track, input at 0 V with the top plate falling from vdd), where the discharging top plate lifts in to 0.31 V through the 1 kOhm source and bottom follows it back with a lag. The schematic with estimated wire loads gave the same pair at 1.9561 V. On the layout the lower boost keeps it at 1.895 V.

The pedestal grows from 0.10 to 0.26 mV on the schematic to 0.25 to 0.55 mV extracted. At fast it runs from +0.46 mV for a sample at 0 V to -0.55 mV at vdd, and from -0.09 to -0.13 mV at 0.95 V. out couples 0.4 fF to bottom and 0.3 fF to sample_n, and the slower gate edge shifts the balance between xsample and xcompensation. With sample_n beside in, as first drawn, the pedestal reached 0.90 mV at fast.

## Limits

- On the extracted layout pair_max_v exceeds 1.95 V by 9 mV at fast and by 31 mV at slow with a 1.95 V supply, for under a nanosecond at the edges of sample, and steady_pair_max_v by 0.7 mV and 4.9 mV, the latter only for an input at vss (Layout).
- The first track after power-up with empty boost capacitors does not settle at tt and slow (first_track_error_mv up to 0.45 V). The next conversion samples correctly (recovery_error_mv), and the converter holds the switch in hold during reset, so the capacitors are normally charged before the first track.
- Each conversion draws about 200 fF times vin from the input through xbottom_in, besides the charge of the array.
