# Bootstrapped sampling switch

sar_bootstrap connects the converter input to the top plate of its CDAC while sample is high and isolates it while sample is low. The sampling device is a single nfet_01v8 whose gate is lifted to vin plus about 0.9 vdd in track by a 200 fF cap_mim_m3_1, so its on-resistance hardly depends on the input. Away from the edges of sample, every device of the cell keeps its |Vgs|, |Vgd| and |Vds| within the supply, although the gate of the sampling device reaches vin + 0.9 vdd. The block is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.5 to 1.95 V |
| sample | input | vdd logic from a sky130_fd_sc_hd__buf_2, high for track |
| in | input | converter input, 0.25 to 0.95 V in use, from a 1 kOhm source |
| out | output | CDAC top plate, about 4.7 pF |

## Operation

In hold the bottom plate of the boost capacitor (bottom) is held at vss by xbottom_reset and its top plate (top) is charged to vdd by xcharge. The gate node (gate) sits on bottom through xdischarge, so the sampling device is off.

When sample rises, xrelease lets go of control and xkick pulls it down to bottom. xgate_on then connects top to gate, which takes its charge from the boost capacitor and rises to about 0.9 vdd. xbottom_in then feeds vin into bottom through an 80 kOhm res_high_po, and bottom, top and gate rise together by vin. xfollow carries control along with bottom once vin is above what xkick can pass (vdd - VT).

When sample falls, xrelease pulls control back to vdd. xdischarge empties gate into bottom while xbottom_reset empties bottom into vss, and xcharge recharges the boost capacitor for the next track.

Three choices keep every pair within the supply:

- The bottom plate follows vin with a time constant of about 20 ns (80 kOhm and the 200 fF xbottom_load), slower than the top plate settles through the sampling device. The gate therefore never leads the top plate by much more than the boost, even when the top plate starts at the other end of the range.
- The gate is discharged into the bottom plate, not into vss, so it never falls more than the boost below top. The discharge device is gated by control, which sits on bottom in track, so no pair sees vin + vdd.
- xcharge and xgate_on have their n-well on top. Control is pulled to bottom rather than vss, so xgate_on never sees more than the boost across its gate.

The gate-to-body voltage of xsample, xbottom_in and xfollow reaches vin + 0.9 vdd in track, up to 3.8 V with vin at vdd. Each of these channels is then inverted with about 0.9 vdd across the oxide, the case the stress rule excepts for the sampling device. The drains on gate and the n-well on top are reverse-biased junctions of up to 3.8 V, well below the 11.7 V breakdown that the kit models for n+ to p-well.

xbottom_load also keeps the floating boost pair near vss at the start of track. Without it the charge that gate takes from top, and the charge that xkick dumps from control, moved bottom by 0.15 to 0.2 V and pushed several pairs to 2.1 V at fast.

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| xsample | nfet_01v8 1/0.15 | settles 4.7 pF from 1 kOhm to 0.1 LSB within 0.21 us at slow, adds under 1 fF to out |
| xboost | cap_mim_m3_1 10 x 10 | about 200 fF, ten times the gate node, boost about 0.9 vdd |
| xbottom_load | cap_mim_m3_1 10 x 10 | about 200 fF on bottom, sets the 20 ns time constant and damps kicks |
| xbottom_resistor | res_high_po 0.35/86 | about 80 kOhm |
| xbottom_in | nfet_01v8 0.5/0.15 | feeds vin to bottom through the resistor |
| xbottom_reset | nfet_01v8 1/0.15 | empties bottom about as fast as gate falls |
| xcharge | pfet_01v8 0.42/0.15, well on top | recharges the boost capacitor in hold |
| xgate_on | pfet_01v8 0.5/0.15, well on top | charges gate in a few ns |
| xkick | nfet_01v8 0.5/0.15 | pulls control to bottom |
| xfollow | nfet_01v8 0.42/2 | carries control above vdd - VT, weak so xrelease wins in hold |
| xrelease | pfet_01v8 0.5/0.15 | holds control at vdd in hold, off in track |
| xdischarge | nfet_01v8 0.5/0.15 | empties gate into bottom |
| xinverter_n, xinverter_p | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | local sample_n |
| xwell | pd2nw parasitic diode, 16 um2 | n-well of xcharge and xgate_on on top |

The estimated wire loads (2 fF on gate and top, 4 fF on bottom, 1 fF on control) sit in their own section of the cell and are dropped once the block is drawn.

## Testbench

bootstrap_stress runs at the corner's own supply through four conversions of 5 us with 0.94 us of track. sample comes from a kit buffer fed through 50 Ohm with 1 ns edges, every input comes through 1 kOhm, and every out carries a 4.7 pF cap_mim_m3_1 to a decoupled vref plus a shorted nfet_01v8 2/0.15 that stands in for the junction of the comparator's input switch. The slow and fast columns of droop_mv and droop_in_range_mv come from a rerun with that load; the other figures were taken with an earlier load of a shorted nfet_01v8 and pfet_01v8, 1/0.15 each, and the rerun at fast and slow left settle_error_mv, steady_pair_max_v and out_capacitance_ff unchanged to the printed digits.

- Instances at 0, 0.95 V and vdd sit at the opposite rail (vdd, vdd and 0) for two tracks, move to their target 20 ns into the second hold and go back 20 ns into the third hold. The fourth instance does the same from 0.25 to 0.95 V, inside the input range.
- All supplies and sample come up together at time zero, so the first track runs with empty boost capacitors.
- A fifth switch stays in hold while its out is ramped from 0.25 to 0.95 V in 1 us, which gives the capacitance the switch adds to the top plate.

The bench prints, for every device, the largest |Vgs|, |Vgd| and |Vds| over all four instances in track and in hold (m_DEVICE_PAIR_max_track_v and _hold_v). Each window starts at an edge of the buffer input, so the edges are included. steady_pair_max_v is the largest of them all with the first 50 ns after each edge left out. settle_error_mv is the error at the end of the third track, droop_mv the change of the held value from 50 ns into the third hold over 3.4 us, with the input back at the opposite rail. The bench has no locked row and is run by hand.

## Results (schematic)

All from `signoff sim signoff/sar_adc.toml bootstrap_stress --corner tt,slow,fast`. The last two columns add `--at vdd=1.4` at slow and `--at vdd=1.5` at fast.

| Figure | tt | slow | fast | slow, 1.4 V | fast, 1.5 V |
|---|---|---|---|---|---|
| settle_error_mv | 0.00008 | 0.00003 | 0.0055 | 0.00003 | 0.0032 |
| recovery_error_mv | 0.00008 | 0.00003 | 0.0054 | 0.00003 | 0.0032 |
| droop_mv | 0.0047 | 0.0029 | 0.023 | 0.0027 | 0.016 |
| droop_in_range_mv | 0.0008 | 0.0018 | 0.0028 | 0.0013 | 0.0016 |
| pedestal_mv | 0.43 | 0.30 | 0.60 | 0.26 | 0.35 |
| vdd_current_ua | 0.0077 | 0.0081 | 0.013 | 0.0084 | 0.0094 |
| out_capacitance_ff | 0.77 | 0.83 | 0.70 | 0.83 | 0.70 |
| m_sample_vgs_in_range_max_track_v | 1.70 | 1.43 | 1.83 | 1.34 | 1.41 |
| steady_pair_max_v | 1.801 | 1.501 | 1.950 | 1.401 | 1.500 |
| largest pair with the edges, V | 1.895 | 1.655 | 2.019 | 1.585 | 1.579 |
| first_track_error_mv | 488 | 763 | 146 | 778 | 558 |

Settling reaches 0.1 LSB (0.137 mV) 85 to 111 ns into track at fast and 138 to 204 ns into track at slow, read from the waveforms of a scratch copy of the bench. Droop stays below 0.03 mV (0.02 LSB) with the full swing across the open switch at fast. The supply current, switching charge included, is 8 to 13 nA a switch, against the 1 uA that the supply budget sets for both switches. The out-node capacitance is 0.70 fF at the capacitor-low corner, which is 0.02 % of the array.

### Largest pairs at fast, 1.95 V (schematic)

From the fast run above, in volts. Track, then hold.

| Device | Vgs | Vgd | Vds | Vgs | Vgd | Vds |
|---|---|---|---|---|---|---|
| xsample | 1.988 | 1.989 | 1.958 | 2.018 | 2.017 | 1.950 |
| xcharge | 1.989 | 1.997 | 1.735 | 1.952 | 1.952 | 1.729 |
| xgate_on | 1.882 | 2.005 | 1.997 | 1.873 | 1.952 | 1.952 |
| xbottom_in | 1.936 | 1.989 | 1.951 | 2.015 | 2.017 | 1.950 |
| xbottom_reset | 2.019 | 2.018 | 1.950 | 1.951 | 1.976 | 1.950 |
| xkick | 1.968 | 1.967 | 2.006 | 1.975 | 1.975 | 1.951 |
| xfollow | 1.852 | 2.005 | 2.006 | 2.010 | 1.952 | 1.951 |
| xrelease | 1.958 | 1.967 | 1.967 | 1.950 | 1.975 | 1.973 |
| xdischarge | 2.006 | 2.005 | 1.852 | 1.951 | 1.952 | 2.010 |
| xinverter_n | 1.950 | 1.958 | 2.019 | 1.976 | 1.976 | 1.951 |
| xinverter_p | 1.958 | 1.958 | 1.950 | 1.950 | 1.976 | 1.977 |

Away from the edges no pair exceeds 1.9504 V, and that 0.4 mV comes from the bench's inputs sitting exactly at the 1.95 V rail. At the edges pairs reach up to 2.02 V for about 0.1 ns. These are overshoots of the sub-nanosecond logic edges through gate-drain overlaps (sample itself swings to 1.976 V at the buffer's output), so the limit is met in track and hold but not at every instant of an edge.

### Other checks (schematic)

- Mismatch, 10 seeds at each corner with a scratch configuration that adds a row on droop_mv: droop_mv stays at most 0.059 mV at fast, pedestal_mv moves by at most 0.07 mV, steady_pair_max_v stays at 1.951 V or below and the largest pair with the edges at 2.035 V or below.
- At slow and 1.25 V, below the supply range, the switch still settles (settle_error_mv 0.00003) and holds (droop_mv 0.0024).
- Pedestal against a DC input level, from a scratch deck with five switches sampled once and read 160 ns into hold: -0.31 to -0.38 mV at tt, -0.20 to -0.31 mV at slow and -0.41 to -0.46 mV at fast between 0.25 and 0.95 V, monotonic in the input, so the two sides differ by at most 0.11 mV at full scale. That deck is not part of the project.

## Limits

- The first track after power-up with empty boost capacitors does not settle (first_track_error_mv up to 0.78 V). The next conversion samples correctly (recovery_error_mv), and the converter holds the switch in hold during reset, so the capacitors are normally charged before the first track.
- Each conversion draws about 200 fF times vin from the input through xbottom_in, besides the charge of the array.
- The edge overshoots above are printed by the bench and are not filtered out.
