# Bootstrap pairs above the supply at the edges of sample

bootstrap_stress at fast printed pairs up to 2.019 V (2.035 V over 10 seeds) for about 0.1 ns at each edge of sample. The kit buffer drove sample to 1.976 V and -8 mV in 0.05 ns edges straight onto the gates of xkick, xrelease and the local inverter. Through their gate-drain overlaps, sample_n rose to 2.019 V and control to 2.006 V when sample rose. When sample fell, control rose in 0.2 ns and coupled gate from the boost level up to 2.018 V, above an out and in at 0.

sample now reaches those gates through a 15 kOhm res_high_po into a 100 fF cap_mim_m3_1, which removes the buffer's overshoot and stretches every internal edge to about 1.5 ns. A 1 pF cap_mim_m3_1 on in takes the charge that the gate overlaps push into the 1 kOhm source, which had lifted in 2 mV above vdd when gate rose and pulled gate 2 mV below vss when the input stepped in hold. pair_max_v fell to 1.9534 V (1.9536 V over 10 seeds). The rest is the Miller overshoot of the cell's own CMOS edges, which slower edges only reduce.
