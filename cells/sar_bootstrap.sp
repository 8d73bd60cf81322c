.subckt sar_bootstrap vdd vss sample in out

* SAMPLING DEVICE
xsample in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 4.7 pF to 0.1 LSB in about 0.2 us at slow, adds under 1 fF to out in hold
* xsample pushes out down when it opens. xcompensation takes part of that charge back as sample_n rises,
* so an input held at vss stays above vss while the input moves to vdd.
xcompensation out sample_n out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as xsample, holds a sampled 0 V at +0.1 to +0.26 mV
* The gate overlaps of xsample and xbottom_in push in beyond the rails through the 1 kOhm source when the
* gate or the input moves fast. xinput_load absorbs that charge.
xinput_load in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, cuts that push from about 2 mV to under 0.5 mV at fast

* BOOST CAPACITOR
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, ten times the gate node, so the boost is about 0.9 vdd

* HOLD PHASE CHARGING
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well on top, off in track because its gate follows top
xbottom_reset bottom sample_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the bottom plate about as fast as the gate falls
xbottom_load bottom vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, holds the floating boost pair near vss while the gate takes its charge

* TRACK PHASE BOOST PATH
xgate_on gate control top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ charges the gate node from the boost capacitor in a few ns
* The bottom plate follows vin through about 80 kOhm, slower than the top plate settles, so the gate
* never runs more than the boost above the top plate while that recovers from the last conversion.
xbottom_in in gate bottom_feed vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ only feeds the resistor, so near minimum
* 86 um in all, tau about 20 ns with the bottom plate load. It is drawn as four 21.5 um strips joined in
* metal, so the schematic has the same four and carries their three extra contact heads.
xbottom_resistor_1 bottom_feed bottom_resistor_1 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xbottom_resistor_2 bottom_resistor_1 bottom_resistor_2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xbottom_resistor_3 bottom_resistor_2 bottom_resistor_3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xbottom_resistor_4 bottom_resistor_3 bottom vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* SAMPLE EDGES
* The kit buffer that drives sample overshoots its rails by about 25 mV at each edge, and sub-nanosecond edges
* couple control, sample_n and gate beyond the rails. The filter keeps the overshoot off every gate of the cell
* and slows the edges inside it. A slower filter lowers the remaining overshoot further, but xrelease and xkick
* then conduct together for longer, and the pedestal steps by up to 0.6 mV across the input range at slow.
xsample_resistor sample sample_slow vss sky130_fd_pr__res_high_po w=0.35 l=16 $ about 15 kOhm
xsample_load sample_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, edges of about 1.5 ns with the resistor

* GATE CONTROL OF THE BOOST PATH
* Control is pulled to the bottom plate rather than vss, so xgate_on never sees more than the boost across its gate.
xkick control sample_slow bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ pulls control down at the start of track against no opposing device
xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries control above vdd - VT, weak so that xrelease always wins in hold
xrelease control sample_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ switches with xkick on sample_slow, strong enough to win against xfollow in hold at slow

* GATE DISCHARGE
* The gate empties into the bottom plate rather than vss, so it never falls more than the boost below top.
* Its own gate is control, which sits on the bottom plate in track, so no pair sees vin + vdd.
xdischarge gate control bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ empties about 20 fF of gate node within a few ns

* SAMPLE INVERTER
xinverter_n sample_n sample_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local sample_n, light load
xinverter_p sample_n sample_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges

* BOOSTED WELL
* The n-well of xcharge and xgate_on sits on top. Its junction to the substrate is no device that
* Magic extracts, so a diode here stays unmatched in LVS. The extraction loads top with the well's
* capacitance to vss instead (120 aF/um2 over its 17 um2, about 2 fF, area only), where the kit's pd2nw
* diode for the same well gives about 8 fF at 1.95 V, mostly sidewall.

.ends sar_bootstrap
