Plate driver settling on the array's group loads
.option num_threads=1
* The band of the 256-unit plate is 0.68 mV, so the solver must resolve well under a millivolt.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference_source 0 {vref}
rreference reference_source vref 10
xdecap vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* TOP-PLATE RESET
* The top plate is held at vcm for the first 100 ns and then floats, as in a conversion.
vsample_source sample_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rsample sample_source sample_in 50
xsample_buffer sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vcm_source cm_source 0 {vcm}
rcm cm_source cm 1k
xreset top sample cm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* Groups switch one at a time, b8 first, down 200 ns into an 800 ns slot and back to vref 400 ns later.
vd8_source d8_source 0 pwl(0 0 200n 0 201n {vdd} 600n {vdd} 601n 0)
vd7_source d7_source 0 pwl(0 0 1000n 0 1001n {vdd} 1400n {vdd} 1401n 0)
vd6_source d6_source 0 pwl(0 0 1800n 0 1801n {vdd} 2200n {vdd} 2201n 0)
vd5_source d5_source 0 pwl(0 0 2600n 0 2601n {vdd} 3000n {vdd} 3001n 0)
vd4_source d4_source 0 pwl(0 0 3400n 0 3401n {vdd} 3800n {vdd} 3801n 0)
vd3_source d3_source 0 pwl(0 0 4200n 0 4201n {vdd} 4600n {vdd} 4601n 0)
vd2_source d2_source 0 pwl(0 0 5000n 0 5001n {vdd} 5400n {vdd} 5401n 0)
vd1_source d1_source 0 pwl(0 0 5800n 0 5801n {vdd} 6200n {vdd} 6201n 0)
vd0_source d0_source 0 pwl(0 0 6600n 0 6601n {vdd} 7000n {vdd} 7001n 0)
rd8 d8_source d8_in 50
rd7 d7_source d7_in 50
rd6 d6_source d6_in 50
rd5 d5_source d5_in 50
rd4 d4_source d4_in 50
rd3 d3_source d3_in 50
rd2 d2_source d2_in 50
rd1 d1_source d1_in 50
rd0 d0_source d0_in 50
xbuffer8 d8_in 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbuffer7 d7_in 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuffer6 d6_in 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuffer5 d5_in 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuffer4 d4_in 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuffer3 d3_in 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuffer2 d2_in 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuffer1 d1_in 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuffer0 d0_in 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

* DRIVERS
xdut 0 vref d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 sar_plate_drivers

* ARRAY
* Each group is its count of 2 um units in one kit MIM, the terminating unit sits on vref.
xgroup8 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256
xgroup7 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128
xgroup6 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64
xgroup5 top b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xgroup4 top b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xgroup3 top b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xgroup2 top b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xgroup1 top b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xgroup0 top b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xterminating top vref sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* BOTTOM-PLATE PARASITICS
* A square MIM to vss of 4 % of each group, sized with the kit's 0.15 um edge growth.
xparasitic8 b8 0 sky130_fd_pr__cap_mim_m3_1 w=6.73 l=6.73
xparasitic7 b7 0 sky130_fd_pr__cap_mim_m3_1 w=4.72 l=4.72
xparasitic6 b6 0 sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29
xparasitic5 b5 0 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
xparasitic4 b4 0 sky130_fd_pr__cap_mim_m3_1 w=1.57 l=1.57
xparasitic3 b3 0 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xparasitic2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=0.71 l=0.71
xparasitic1 b1 0 sky130_fd_pr__cap_mim_m3_1 w=0.46 l=0.46
xparasitic0 b0 0 sky130_fd_pr__cap_mim_m3_1 w=0.28 l=0.28

.control
set num_threads=1
save d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 top vref supply
tran 0.05n 7400n 0 0.1n

* SETTLING BANDS
* A quarter LSB (1.367 mV) at the top plate, divided by the group's share of the 512 units.
compose units values 256 128 64 32 16 8 4 2 1
let half = v(supply)[0] / 2
let settle = vector(18)
let top_settle = vector(18)
let index = 0
foreach group 8 7 6 5 4 3 2 1 0
  let band = 0.25 * 1.367e-3 * 512 / units[index]
  let slot = 200e-9 + index * 800e-9

  * DOWN
  let before = slot - 5e-9
  let from = slot + 350e-9
  let to = slot + 390e-9
  meas tran edge when v(d$group)=$&half rise=1 td=$&before
  meas tran final avg v(b$group) from=$&from to=$&to
  meas tran top_final avg v(top) from=$&from to=$&to
  let window = (time ge edge) * (time le to)
  let outside = (abs(v(b$group) - final) gt band) * window
  let settle[2 * index] = 1e9 * (vecmax(time * outside) - edge)
  let outside = (abs(v(top) - top_final) gt 0.25 * 1.367e-3) * window
  let top_settle[2 * index] = 1e9 * (vecmax(time * outside) - edge)
  let down_ns = settle[2 * index]

  * BACK TO VREF
  let before = slot + 395e-9
  let from = slot + 750e-9
  let to = slot + 790e-9
  meas tran edge when v(d$group)=$&half fall=1 td=$&before
  meas tran final avg v(b$group) from=$&from to=$&to
  meas tran top_final avg v(top) from=$&from to=$&to
  let window = (time ge edge) * (time le to)
  let outside = (abs(v(b$group) - final) gt band) * window
  let settle[2 * index + 1] = 1e9 * (vecmax(time * outside) - edge)
  let outside = (abs(v(top) - top_final) gt 0.25 * 1.367e-3) * window
  let top_settle[2 * index + 1] = 1e9 * (vecmax(time * outside) - edge)
  let up_ns = settle[2 * index + 1]

  echo "settle_b{$group}_down_ns = $&down_ns"
  echo "settle_b{$group}_up_ns = $&up_ns"
  let index = index + 1
end

let settle_ns = vecmax(settle)
let top_settle_ns = vecmax(top_settle)
echo "settle_ns = $&settle_ns"
echo "top_settle_ns = $&top_settle_ns"
.endc

.end
