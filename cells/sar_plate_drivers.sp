* Each plate is pulled down by the NMOS of a kit inverter on vref and pulled back up
* by an lvt PMOS on the same input, because the inverter's own hvt PMOS passes only
* nanoamps at a 0.7 V rail (ss, 0 C).

.subckt sar_plate_drivers vss vref d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0

* PULL-DOWN, KIT INVERTERS ON VREF
* inv_4 keeps the 256-unit plate (2.4 pF) near 2 ns at ss, 1.5 V; inv_1 is already
* faster than needed for 128 units and below.
xdn8 d8 vss vss vref vref b8 sky130_fd_sc_hd__inv_4
xdn7 d7 vss vss vref vref b7 sky130_fd_sc_hd__inv_2
xdn6 d6 vss vss vref vref b6 sky130_fd_sc_hd__inv_1
xdn5 d5 vss vss vref vref b5 sky130_fd_sc_hd__inv_1
xdn4 d4 vss vss vref vref b4 sky130_fd_sc_hd__inv_1
xdn3 d3 vss vss vref vref b3 sky130_fd_sc_hd__inv_1
xdn2 d2 vss vss vref vref b2 sky130_fd_sc_hd__inv_1
xdn1 d1 vss vss vref vref b1 sky130_fd_sc_hd__inv_1
xdn0 d0 vss vss vref vref b0 sky130_fd_sc_hd__inv_1

* PULL-UP, LVT PMOS TO VREF
* Width halves with the group so every plate returns with about the same time constant;
* 16 units and below sit at the 1 um floor, where they are faster still.
* The layout draws 32 units and up as 2 um fingers (8, 4, 2 and 1), which LVS merges back into these devices.
xup8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup3 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup0 b0 d0 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_plate_drivers
