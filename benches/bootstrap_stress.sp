Bootstrapped switch stress, settling and droop
.option num_threads=1
* Tight tolerances, since settling and droop are read to a few microvolts.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* Each conversion is 16 periods of 312.5 ns, and tracks start at 0, 5, 10 and 15 us.
* Every node starts at zero and vdd comes up together with sample, so the first track runs with empty boost capacitors.

* SUPPLIES
vlogic logic_source 0 pwl(0 0 10n {vdd})
rlogic logic_source logic 1
vswitch0 switch_source0 0 pwl(0 0 10n {vdd})
rswitch0 switch_source0 vdd0 1
vswitch1 switch_source1 0 pwl(0 0 10n {vdd})
rswitch1 switch_source1 vdd1 1
vswitch2 switch_source2 0 pwl(0 0 10n {vdd})
rswitch2 switch_source2 vdd2 1
vswitch3 switch_source3 0 pwl(0 0 10n {vdd})
rswitch3 switch_source3 vdd3 1
vreference reference_source 0 {vref}
rreference reference_source vref 10
xdecap vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* SAMPLE CLOCK
vclock clock_source 0 pwl(0 0 10n {vdd} 937.5n {vdd} 938.5n 0 5000n 0 5001n {vdd} 5937.5n {vdd} 5938.5n 0
+ 10000n 0 10001n {vdd} 10937.5n {vdd} 10938.5n 0 15000n 0 15001n {vdd})
rclock clock_source clock 50
xbuffer0 clock 0 0 logic logic sample0 sky130_fd_sc_hd__buf_2
xbuffer1 clock 0 0 logic logic sample1 sky130_fd_sc_hd__buf_2
xbuffer2 clock 0 0 logic logic sample2 sky130_fd_sc_hd__buf_2
xbuffer3 clock 0 0 logic logic sample3 sky130_fd_sc_hd__buf_2

* INPUTS
* Each input sits at the opposite rail through the first two tracks, moves to its target 20 ns into the second hold
* and returns 20 ns into the third hold, so the held value faces the full input swing. The fourth instance does the
* same inside the input range, from 0.25 V (where every conversion leaves the top plate) to 0.95 V.
vinput0 input_source0 0 pwl(0 0 10n {vdd} 5957.5n {vdd} 5958.5n 0 10957.5n 0 10958.5n {vdd})
rinput0 input_source0 in0 1k
vinput1 input_source1 0 pwl(0 0 10n {vdd} 5957.5n {vdd} 5958.5n 0.95 10957.5n 0.95 10958.5n {vdd})
rinput1 input_source1 in1 1k
vinput2 input_source2 0 pwl(0 0 5957.5n 0 5958.5n {vdd} 10957.5n {vdd} 10958.5n 0)
rinput2 input_source2 in2 1k
vinput3 input_source3 0 pwl(0 0.25 5957.5n 0.25 5958.5n 0.95 10957.5n 0.95 10958.5n 0.25)
rinput3 input_source3 in3 1k

* SWITCHES
xswitch0 vdd0 0 sample0 in0 out0 sar_bootstrap
xswitch1 vdd1 0 sample1 in1 out1 sar_bootstrap
xswitch2 vdd2 0 sample2 in2 out2 sar_bootstrap
xswitch3 vdd3 0 sample3 in3 out3 sar_bootstrap

* TOP-PLATE LOADS
* One 4.7 pF MIM stands in for the array with its bottoms on vref. The shorted nfet_01v8 2/0.15 gives the junction
* and overlaps of the comparator's input switch without a leakage path, since those switches are on in hold.
xarray0 out0 vref sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xarray1 out1 vref sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xarray2 out2 vref sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xarray3 out3 vref sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xcomparator_n0 out0 0 out0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator_n1 out1 0 out1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator_n2 out2 0 out2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator_n3 out3 0 out3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT CAPACITANCE IN HOLD
* A fifth switch stays in hold while its out is ramped from 0.25 to 0.95 V in 1 us, and the ramp current gives
* the capacitance that the switch adds to the top plate.
vidle idle_source 0 0
ridle idle_source idle 50
xbuffer_idle idle 0 0 logic logic sample_idle sky130_fd_sc_hd__buf_2
vprobe_input probe_source 0 0.6
rprobe_input probe_source in_probe 1k
vprobe_ramp out_probe 0 pwl(0 0.25 2000n 0.25 3000n 0.95)
xswitch_probe logic 0 sample_idle in_probe out_probe sar_bootstrap

.control
save in0 in1 in2 in3 out0 out1 out2 out3 vdd0 vdd1 vdd2 vdd3
+ input_source0 input_source1 input_source2 input_source3
+ xswitch0.gate xswitch0.top xswitch0.bottom xswitch0.bottom_feed xswitch0.control xswitch0.sample_n xswitch0.sample_slow
+ xswitch1.gate xswitch1.top xswitch1.bottom xswitch1.bottom_feed xswitch1.control xswitch1.sample_n xswitch1.sample_slow
+ xswitch2.gate xswitch2.top xswitch2.bottom xswitch2.bottom_feed xswitch2.control xswitch2.sample_n xswitch2.sample_slow
+ xswitch3.gate xswitch3.top xswitch3.bottom xswitch3.bottom_feed xswitch3.control xswitch3.sample_n xswitch3.sample_slow
+ vswitch0#branch vswitch1#branch vswitch2#branch vswitch3#branch vprobe_ramp#branch
tran 0.5n 15900n 0 2n

define max3(p1,p2,p3) ((p1+p2+abs(p1-p2))/2+p3+abs((p1+p2+abs(p1-p2))/2-p3))/2
define pair(d0,s0,d1,s1,d2,s2,d3,s3) max3(max3(abs(d0-s0), abs(d1-s1), abs(d2-s2)), abs(d3-s3), 0)

* TERMINAL PAIRS
* Each pair is the worst of the four instances at every time point.
let sample_vgs = pair(v(xswitch0.gate),v(out0), v(xswitch1.gate),v(out1), v(xswitch2.gate),v(out2), v(xswitch3.gate),v(out3))
let sample_vgd = pair(v(xswitch0.gate),v(in0), v(xswitch1.gate),v(in1), v(xswitch2.gate),v(in2), v(xswitch3.gate),v(in3))
let sample_vds = pair(v(in0),v(out0), v(in1),v(out1), v(in2),v(out2), v(in3),v(out3))

let charge_vgs = pair(v(xswitch0.gate),v(vdd0), v(xswitch1.gate),v(vdd1), v(xswitch2.gate),v(vdd2), v(xswitch3.gate),v(vdd3))
let charge_vgd = pair(v(xswitch0.gate),v(xswitch0.top), v(xswitch1.gate),v(xswitch1.top), v(xswitch2.gate),v(xswitch2.top), v(xswitch3.gate),v(xswitch3.top))
let charge_vds = pair(v(xswitch0.top),v(vdd0), v(xswitch1.top),v(vdd1), v(xswitch2.top),v(vdd2), v(xswitch3.top),v(vdd3))

let gate_on_vgs = pair(v(xswitch0.control),v(xswitch0.top), v(xswitch1.control),v(xswitch1.top), v(xswitch2.control),v(xswitch2.top), v(xswitch3.control),v(xswitch3.top))
let gate_on_vgd = pair(v(xswitch0.control),v(xswitch0.gate), v(xswitch1.control),v(xswitch1.gate), v(xswitch2.control),v(xswitch2.gate), v(xswitch3.control),v(xswitch3.gate))
let gate_on_vds = charge_vgd

let bottom_in_vgs = pair(v(xswitch0.gate),v(xswitch0.bottom_feed), v(xswitch1.gate),v(xswitch1.bottom_feed), v(xswitch2.gate),v(xswitch2.bottom_feed), v(xswitch3.gate),v(xswitch3.bottom_feed))
let bottom_in_vgd = sample_vgd
let bottom_in_vds = pair(v(in0),v(xswitch0.bottom_feed), v(in1),v(xswitch1.bottom_feed), v(in2),v(xswitch2.bottom_feed), v(in3),v(xswitch3.bottom_feed))

let bottom_reset_vgs = pair(v(xswitch0.sample_n),0, v(xswitch1.sample_n),0, v(xswitch2.sample_n),0, v(xswitch3.sample_n),0)
let bottom_reset_vgd = pair(v(xswitch0.sample_n),v(xswitch0.bottom), v(xswitch1.sample_n),v(xswitch1.bottom), v(xswitch2.sample_n),v(xswitch2.bottom), v(xswitch3.sample_n),v(xswitch3.bottom))
let bottom_reset_vds = pair(v(xswitch0.bottom),0, v(xswitch1.bottom),0, v(xswitch2.bottom),0, v(xswitch3.bottom),0)

let kick_vgs = pair(v(xswitch0.sample_slow),v(xswitch0.bottom), v(xswitch1.sample_slow),v(xswitch1.bottom), v(xswitch2.sample_slow),v(xswitch2.bottom), v(xswitch3.sample_slow),v(xswitch3.bottom))
let kick_vgd = pair(v(xswitch0.sample_slow),v(xswitch0.control), v(xswitch1.sample_slow),v(xswitch1.control), v(xswitch2.sample_slow),v(xswitch2.control), v(xswitch3.sample_slow),v(xswitch3.control))
let kick_vds = pair(v(xswitch0.control),v(xswitch0.bottom), v(xswitch1.control),v(xswitch1.bottom), v(xswitch2.control),v(xswitch2.bottom), v(xswitch3.control),v(xswitch3.bottom))

let follow_vgs = pair(v(xswitch0.gate),v(xswitch0.bottom), v(xswitch1.gate),v(xswitch1.bottom), v(xswitch2.gate),v(xswitch2.bottom), v(xswitch3.gate),v(xswitch3.bottom))
let follow_vgd = gate_on_vgd
let follow_vds = kick_vds

let release_vgs = pair(v(xswitch0.sample_slow),v(vdd0), v(xswitch1.sample_slow),v(vdd1), v(xswitch2.sample_slow),v(vdd2), v(xswitch3.sample_slow),v(vdd3))
let release_vgd = pair(v(xswitch0.sample_slow),v(xswitch0.control), v(xswitch1.sample_slow),v(xswitch1.control), v(xswitch2.sample_slow),v(xswitch2.control), v(xswitch3.sample_slow),v(xswitch3.control))
let release_vds = pair(v(xswitch0.control),v(vdd0), v(xswitch1.control),v(vdd1), v(xswitch2.control),v(vdd2), v(xswitch3.control),v(vdd3))

let discharge_vgs = pair(v(xswitch0.control),v(xswitch0.bottom), v(xswitch1.control),v(xswitch1.bottom), v(xswitch2.control),v(xswitch2.bottom), v(xswitch3.control),v(xswitch3.bottom))
let discharge_vgd = gate_on_vgd
let discharge_vds = pair(v(xswitch0.gate),v(xswitch0.bottom), v(xswitch1.gate),v(xswitch1.bottom), v(xswitch2.gate),v(xswitch2.bottom), v(xswitch3.gate),v(xswitch3.bottom))

let inverter_n_vgs = pair(v(xswitch0.sample_slow),0, v(xswitch1.sample_slow),0, v(xswitch2.sample_slow),0, v(xswitch3.sample_slow),0)
let inverter_n_vgd = pair(v(xswitch0.sample_slow),v(xswitch0.sample_n), v(xswitch1.sample_slow),v(xswitch1.sample_n), v(xswitch2.sample_slow),v(xswitch2.sample_n), v(xswitch3.sample_slow),v(xswitch3.sample_n))
let inverter_n_vds = bottom_reset_vgs

let inverter_p_vgs = release_vgs
let inverter_p_vgd = inverter_n_vgd
let inverter_p_vds = pair(v(xswitch0.sample_n),v(vdd0), v(xswitch1.sample_n),v(vdd1), v(xswitch2.sample_n),v(vdd2), v(xswitch3.sample_n),v(vdd3))

* xcompensation has drain and source on out, so its Vds is zero.
let compensation_vgs = pair(v(xswitch0.sample_n),v(out0), v(xswitch1.sample_n),v(out1), v(xswitch2.sample_n),v(out2), v(xswitch3.sample_n),v(out3))
let compensation_vgd = compensation_vgs

let boost_v = pair(v(xswitch0.top),v(xswitch0.bottom), v(xswitch1.top),v(xswitch1.bottom), v(xswitch2.top),v(xswitch2.bottom), v(xswitch3.top),v(xswitch3.bottom))

set pairs = ( sample_vgs sample_vgd sample_vds charge_vgs charge_vgd charge_vds gate_on_vgs gate_on_vgd gate_on_vds bottom_in_vgs bottom_in_vgd bottom_in_vds bottom_reset_vgs bottom_reset_vgd bottom_reset_vds kick_vgs kick_vgd kick_vds follow_vgs follow_vgd follow_vds release_vgs release_vgd release_vds discharge_vgs discharge_vgd discharge_vds inverter_n_vgs inverter_n_vgd inverter_n_vds inverter_p_vgs inverter_p_vgd inverter_p_vds compensation_vgs compensation_vgd )

* PHASE WINDOWS
* Windows start at the edges of the buffer input, so each edge is judged with the phase it starts.
let track = (time le 937.5n) + (time ge 5000n)*(time le 5937.5n) + (time ge 10000n)*(time le 10937.5n) + (time ge 15000n)
let hold = 1 - track

foreach pair $pairs
  let largest = vecmax($pair * track)
  echo "m_{$pair}_max_track_v = $&largest"
  let largest = vecmax($pair * hold)
  echo "m_{$pair}_max_hold_v = $&largest"
end
let largest = vecmax(boost_v)
echo "boost_capacitor_max_v = $&largest"

* EDGES INCLUDED
* Track and hold together cover the whole run, power-up included.
let largest = 0
foreach pair $pairs
  let largest = max3(largest, vecmax($pair), 0)
end
echo "pair_max_v = $&largest"

* INSIDE THE INPUT RANGE
* The gate runs ahead of a top plate that is still settling, so the sampling device is judged here as well.
let largest = vecmax(abs(v(xswitch3.gate)-v(out3)) * track)
echo "m_sample_vgs_in_range_max_track_v = $&largest"

* AWAY FROM THE EDGES
* Every pair of every device, leaving out the first 50 ns after each edge of sample.
let steady = track * ((time ge 50n)*(time le 937.5n) + (time ge 5050n)*(time le 5937.5n) + (time ge 10050n)*(time le 10937.5n) + (time ge 15050n))
let steady = steady + hold * ((time ge 987.5n)*(time le 5000n) + (time ge 5987.5n)*(time le 10000n) + (time ge 10987.5n)*(time le 15000n))
let largest = 0
foreach pair $pairs
  let largest = max3(largest, vecmax($pair * steady), 0)
end
echo "steady_pair_max_v = $&largest"

* BOOSTED CHANNELS
* The gate of xsample, xbottom_in and xfollow rises above vdd against the body. The smallest voltage from that gate
* to any of their drains and sources, over steady track while the gate is above vdd, shows how far their channels
* are inverted. The first track is left out, since its boost capacitors start empty.
define min3(p1,p2,p3) (-max3(-(p1),-(p2),-(p3)))
let largest = max3(max3(vecmax(v(xswitch0.gate)), vecmax(v(xswitch1.gate)), vecmax(v(xswitch2.gate))), vecmax(v(xswitch3.gate)), 0)
echo "boosted_gate_body_max_v = $&largest"
let lowest0 = min3(min3(v(xswitch0.gate)-v(in0), v(xswitch0.gate)-v(out0), v(xswitch0.gate)-v(xswitch0.bottom_feed)), v(xswitch0.gate)-v(xswitch0.bottom), v(xswitch0.gate)-v(xswitch0.control))
let lowest1 = min3(min3(v(xswitch1.gate)-v(in1), v(xswitch1.gate)-v(out1), v(xswitch1.gate)-v(xswitch1.bottom_feed)), v(xswitch1.gate)-v(xswitch1.bottom), v(xswitch1.gate)-v(xswitch1.control))
let lowest2 = min3(min3(v(xswitch2.gate)-v(in2), v(xswitch2.gate)-v(out2), v(xswitch2.gate)-v(xswitch2.bottom_feed)), v(xswitch2.gate)-v(xswitch2.bottom), v(xswitch2.gate)-v(xswitch2.control))
let lowest3 = min3(min3(v(xswitch3.gate)-v(in3), v(xswitch3.gate)-v(out3), v(xswitch3.gate)-v(xswitch3.bottom_feed)), v(xswitch3.gate)-v(xswitch3.bottom), v(xswitch3.gate)-v(xswitch3.control))
let steady_track = track * steady * (time ge 5000n)
let smallest = 10
let boosted = steady_track * (v(xswitch0.gate) gt v(vdd0))
let smallest = min3(smallest, vecmin(lowest0 * boosted + 10 * (1 - boosted)), 10)
let boosted = steady_track * (v(xswitch1.gate) gt v(vdd1))
let smallest = min3(smallest, vecmin(lowest1 * boosted + 10 * (1 - boosted)), 10)
let boosted = steady_track * (v(xswitch2.gate) gt v(vdd2))
let smallest = min3(smallest, vecmin(lowest2 * boosted + 10 * (1 - boosted)), 10)
let boosted = steady_track * (v(xswitch3.gate) gt v(vdd3))
let smallest = min3(smallest, vecmin(lowest3 * boosted + 10 * (1 - boosted)), 10)
echo "boosted_overdrive_min_v = $&smallest"

* POINT VALUES ON A 0.5 NS GRID
linearize v(out0) v(out1) v(out2) v(out3) v(input_source0) v(input_source1) v(input_source2) v(input_source3) vswitch0#branch vswitch1#branch vswitch2#branch vswitch3#branch vprobe_ramp#branch
let step = 0.5n

* FIRST TRACK WITH EMPTY BOOST CAPACITORS AND THE ONE AFTER IT
let k = 937.5n/step
let first_error = 1000*pair(v(out0)[k],v(input_source0)[k], v(out1)[k],v(input_source1)[k], v(out2)[k],v(input_source2)[k], v(out3)[k],v(input_source3)[k])
echo "first_track_error_mv = $&first_error"
let k = 5937.5n/step
let recovery_error = 1000*pair(v(out0)[k],v(input_source0)[k], v(out1)[k],v(input_source1)[k], v(out2)[k],v(input_source2)[k], v(out3)[k],v(input_source3)[k])
echo "recovery_error_mv = $&recovery_error"

* SETTLING FROM THE OPPOSITE RAIL
let k = 10937.5n/step
let settle_error = 1000*pair(v(out0)[k],v(input_source0)[k], v(out1)[k],v(input_source1)[k], v(out2)[k],v(input_source2)[k], v(out3)[k],v(input_source3)[k])
echo "settle_error_mv = $&settle_error"

* HOLD DROOP OVER 3.4 US
* The droop starts 50 ns into hold, after the input has swung to the opposite rail.
let early = 10987.5n/step
let late = 14387.5n/step
let droop = 1000*pair(v(out0)[late],v(out0)[early], v(out1)[late],v(out1)[early], v(out2)[late],v(out2)[early], v(out3)[late],v(out3)[early])
echo "droop_mv = $&droop"
let droop = 1000*abs(v(out3)[late]-v(out3)[early])
echo "droop_in_range_mv = $&droop"

* PEDESTAL
* The step from the end of track to the start of the droop window, charge injection and input feedthrough together.
let pedestal = 1000*pair(v(out0)[early],v(out0)[k], v(out1)[early],v(out1)[k], v(out2)[early],v(out2)[k], v(out3)[early],v(out3)[k])
echo "pedestal_mv = $&pedestal"

* SUPPLY CURRENT OVER THE THIRD CONVERSION
let first = 10000n/step
let last = 15000n/step - 1
let supply = 1e6*max3(max3(abs(mean(vswitch0#branch[first,last])), abs(mean(vswitch1#branch[first,last])), abs(mean(vswitch2#branch[first,last]))), abs(mean(vswitch3#branch[first,last])), 0)
echo "vdd_current_ua = $&supply"

* OUT CAPACITANCE
let first = 2300n/step
let last = 2700n/step
let capacitance = 1e15*abs(mean(vprobe_ramp#branch[first,last]))/0.7e6
echo "out_capacitance_ff = $&capacitance"
.endc

.end
