# Bias start-up bench void on the extracted netlist

Once sar_bias was drawn, bias_startup at every corner stopped with "no such device or model name m.xramp.xoutput.msky130_fd_pr__nfet_01v8". The bench read the saturation voltage of xoutput as a device parameter, and the extracted netlist numbers its devices anew (xoutput is three units X9, X13 and another), so the name no longer exists and the run was void.

The bench now reads it from a copy of xoutput in the testbench, whose gate and drain follow xramp.nmos_gate and ibias_ramp through voltage-controlled sources, as comparator_headroom already did for the tail and the pair. output_margin_mv came out at 1268, 854 and 1552 mV at tt, slow and fast, against 1268, 853 and 1553 mV on the schematic.
