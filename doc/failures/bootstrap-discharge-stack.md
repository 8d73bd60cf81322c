# Bootstrap gate discharge stack

The gate was first discharged to vss through three nfet_01v8 in series (gated by top, vdd and sample_n), since it reaches vin + vdd. In bootstrap_stress at fast the middle device saw 2.2 to 2.3 V from drain to source for a few picoseconds at every hold edge, because the lowest device pulled the middle node down before the node above it followed. A 10 fF capacitor across the middle device made it worse: it lifted the lower middle node to 3.1 V through the whole track.

Once bottom carried its 200 fF load, the stack also emptied the gate before bottom had fallen, and top stood 2.67 V above the gate for 0.5 ns, across xcharge, xgate_on and the top device of the stack.

The stack is replaced by xdischarge, one nfet_01v8 from the gate to bottom, gated by control. The gate can then never fall more than the boost below top, and control sits on bottom in track, so the device sees at most the boost. The worst pair at the hold edge at fast dropped to 2.02 V.
