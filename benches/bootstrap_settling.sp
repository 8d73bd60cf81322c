Bootstrapped switch settling at the end of track
.option num_threads=1
* Tight tolerances, since the error is read to a few microvolts.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* The switch holds for 0.5 us so that its boost capacitor charges, then tracks 0.25 V as a preset.
* Tracks of 0.9375 us start at 0.5, 2.0625 and 3.625 us, with 0.625 us of hold between them.
* The input moves to the other end of the range 20 ns into each hold.

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vreference reference_source 0 {vref}
rreference reference_source vref 10
xdecap vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* SAMPLE CLOCK
vclock clock_source 0 pwl(0 0 500n 0 501n {vdd} 1437.5n {vdd} 1438.5n 0 2062.5n 0 2063.5n {vdd}
+ 3000n {vdd} 3001n 0 3625n 0 3626n {vdd} 4562.5n {vdd} 4563.5n 0)
rclock clock_source clock 50
xbuffer clock 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* INPUT
vinput input_source 0 pwl(0 0.25 1457.5n 0.25 1458.5n 0.95 3020n 0.95 3021n 0.25)
rinput input_source in 1k

* SWITCH
xdut vdd 0 sample in out sar_bootstrap

* TOP-PLATE LOAD
* One 4.7 pF MIM stands in for the array with its bottom on vref, and the shorted nfet_01v8 2/0.15
* for the comparator's input switch.
xarray out vref sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xcomparator_n out 0 out 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save out input_source sample
tran 0.5n 4600n 0 2n

* ERROR JUST BEFORE THE SWITCH OPENS
* Read where the buffer input starts to fall, so the switch is still fully on.
linearize v(out) v(input_source)
let step = 0.5n
let lsb = 1.4/1024
let k = 3000n/step
let rising_mv = 1000*abs(v(out)[k] - v(input_source)[k])
let k = 4562.5n/step
let falling_mv = 1000*abs(v(out)[k] - v(input_source)[k])
let settling_lsb = (rising_mv + falling_mv + abs(rising_mv - falling_mv))/2/1000/lsb
echo "settling_lsb = $&settling_lsb"
echo "error_high_mv = $&rising_mv"
echo "error_low_mv = $&falling_mv"

* TIME TO 0.1 LSB
let error = abs(v(out) - v(input_source))
let limit = 0.1*lsb
meas tran reach_high_s when error=$&limit fall=1 td=2062.5n
meas tran reach_low_s when error=$&limit fall=1 td=3625n
let reach_high_ns = 1e9*(reach_high_s - 2062.5n)
let reach_low_ns = 1e9*(reach_low_s - 3625n)
echo "reach_high_ns = $&reach_high_ns"
echo "reach_low_ns = $&reach_low_ns"

* PRESET TRACK FROM POWER-UP
let k = 1437.5n/step
let preset_mv = 1000*abs(v(out)[k] - v(input_source)[k])
echo "preset_error_mv = $&preset_mv"
.endc

.end
