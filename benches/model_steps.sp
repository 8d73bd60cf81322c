Top-plate steps and dilution of the converter for the real-number model

* SUPPLY, REFERENCE AND CLOCK
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 10
vclock clk_source 0 pulse(0 {vdd} -0.5n 1n 1n 155.25n 312.5n)
rclock clk_source clk 50
vreset rst_source 0 {vdd}
rreset rst_source rst_n 50

* INPUTS AT THE COMMON MODE
vin_p inp_source 0 {vcm}
vin_n inn_source 0 {vcm}
rin_p inp_source inp 1k
rin_n inn_source inn 1k

* CONVERTER
* The sequencer takes the logic's place: track, hold with the gates cut off and every group
* down in turn on both sides (cycles 8 to 16), track again, then hold with the gates
* connected and group 8 of side p down alone (cycle 23).
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["model_steps_sequencer.vvp"]
.include $ROOT/cells/sar_adc.sp
xadc vdd 0 vref inp inn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

.option reltol=1e-4

.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n)
tran 1n 7.5u 0 2n

* STEPS WITH THE GATES CUT OFF
* Read 10 ns before each falling edge, where group 8 - index goes down on both sides.
let period = 312.5e-9
let index = 0
let level_p = vector(10)
let level_n = vector(10)
while index < 10
  let at_time = (7 + index) * period + 146e-9
  meas tran found_p find v(xadc.top_p) at=$&at_time
  meas tran found_n find v(xadc.top_n) at=$&at_time
  let level_p[index] = found_p
  let level_n[index] = found_n
  let index = index + 1
end
let index = 0
while index < 9
  let bit = 8 - index
  let step_p = level_p[index] - level_p[index + 1]
  let step_n = level_n[index] - level_n[index + 1]
  echo "step_p_$&bit = $&step_p"
  echo "step_n_$&bit = $&step_n"
  let index = index + 1
end

* DILUTION
* Group 8 of side p alone, gates connected: the differential step against the one above.
let before_time = 22 * period + 146e-9
let after_time = 23 * period + 146e-9
meas tran before_p find v(xadc.top_p) at=$&before_time
meas tran before_n find v(xadc.top_n) at=$&before_time
meas tran after_p find v(xadc.top_p) at=$&after_time
meas tran after_n find v(xadc.top_n) at=$&after_time
let step_connected = (before_p - after_p) - (before_n - after_n)
let dilution = (level_p[0] - level_p[1]) / step_connected
echo "dilution = $&dilution"
.endc
.end
