* MIM rather than MOS capacitors, because a MOS capacitor biased at 0.7 V is only partly
* inverted at the slow corner and would lose much of its value there.

.subckt sar_vref_decap vref vss

* 14 x 30 um x 30 um, about 25 pF nominal, so at least 20 pF remains at the capacitor-low corner
xc0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends sar_vref_decap
