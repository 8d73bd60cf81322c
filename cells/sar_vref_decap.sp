* Stacked MIM only: each cap_mim_m3_1 lies under a cap_mim_m3_2 of the same square, so one area
* holds two layers of MIM and meets 20 pF at the capacitor-low corner with no MOS capacitor.
* vref is the middle plate (capm and met4) and vss the outer ones (met3 and met5).

.subckt sar_vref_decap vref vss

* LOWER LAYER
* 9 squares of 28 um, within the kit generator's 30 um: 12.6 pF at the capacitor-low corner
* (1.78 fF/um2 on 28.055 um squares)
xlow0 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow1 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow2 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow3 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow4 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow5 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow6 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow7 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlow8 vref vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* UPPER LAYER
* The same squares with cap2m, the top plate, on vss: 25.2 pF in all at the capacitor-low corner
* against the 20 pF required
xhigh0 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh1 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh2 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh3 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh4 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh5 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh6 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh7 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28
xhigh8 vss vref sky130_fd_pr__cap_mim_m3_2 w=28 l=28

.ends sar_vref_decap
