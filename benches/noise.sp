Comparator and sampling noise referred to the converter input
.option num_threads=1

* SUPPLY, BIAS AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vdd 0 ibias sar_bias
vref_source vref_in 0 {vref}
rref vref_in vref 10

* INPUTS
* The source resistors are noiseless, so only the comparator's own noise is counted here and
* the sampling noise is added once, from the measured array capacitance.
vp_source inp_source 0 dc {vcm} ac 0.5
vn_source inn_source 0 dc {vcm} ac 0.5 180
rp inp_source top_p 1k noisy=0
rn inn_source top_n 1k noisy=0
vsense_dac_p top_p dac_p 0
vsense_dac_n top_n dac_n 0
xdac_p dac_p vref vref vref vref vref vref vref vref vref vref sar_cdac
xdac_n dac_n vref vref vref vref vref vref vref vref vref vref sar_cdac
vsense_comparator_p top_p comparator_p 0
vsense_comparator_n top_n comparator_n 0

* CONTROLS
* Gates joined to the inputs and the latch held in reset, as while the preamplifier settles.
vhigh_source high_source 0 {vdd}
rhigh high_source high 50
vlow_source low_source 0 0
rlow low_source low 50
xconnect_buffer high 0 0 vdd vdd connect sky130_fd_sc_hd__buf_2
xgate low high 0 0 vdd vdd clk sky130_fd_sc_hd__and2_1

* COMPARATOR AND ITS LOADS
xdut vdd 0 comparator_p comparator_n connect clk ibias outp outn sar_comparator
xload_p outp 0 0 vdd vdd outp_buffered sky130_fd_sc_hd__buf_2
xload_n outn 0 0 vdd vdd outn_buffered sky130_fd_sc_hd__buf_2

* THERMOMETER
* A plain resistor gives kT at the corner's temperature from its 4kTR density.
vthermometer thermometer_source 0 dc 0 ac 1
rthermometer thermometer_source thermometer 1k
cthermometer thermometer 0 1p

.control
set num_threads=1
option sparse

* RESULTS
* Vectors made before the first analysis stay in the constant plot and survive every run.
let kt = 0
let comparator = vector(2)
let gate_capacitance = vector(2)
let array_capacitance = vector(2)
let pole = vector(2)
let gain = 0
let gate_c = 0
let array_c = 0
let index = 0

* KT FROM THE RESISTOR
noise v(thermometer) vthermometer dec 1 1k 10k
setplot noise1
let kt = onoise_spectrum[0]^2 / 4000
let resistor_temp_c = kt / 1.380649e-23 - 273.15
echo "resistor_temp_c = $&resistor_temp_c"
destroy all

* COMPARATOR NOISE AT BOTH ENDS OF THE COMMON MODE
* ngspice devices are silent in transient, so the clocked comparator's noise is estimated
* from .noise of the preamplifier with the latch in reset as its load. The output noise is
* integrated from 10 Hz to 10 GHz and divided by the gain from the gates at 1 kHz.
foreach cm 0.25 0.6
  alter vp_source dc = $cm
  alter vn_source dc = $cm
  ac lin 1 1k 1k
  let gain = abs((v(xdut.diode_n) - v(xdut.diode_p)) / (v(xdut.gate_p) - v(xdut.gate_n)))
  ac dec 20 1k 1g
  let response = db(v(xdut.diode_n) - v(xdut.diode_p))
  let corner_level = response[0] - 3
  meas ac preamp_pole_hz when response=$&corner_level fall=1
  let pole[index] = preamp_pole_hz
  destroy all
  ac lin 1 1meg 1meg
  let gate_c = imag(i(vsense_comparator_p) / v(top_p)) / (2 * pi * 1e6)
  let array_c = imag(i(vsense_dac_p) / v(top_p)) / (2 * pi * 1e6)
  noise v(xdut.diode_n, xdut.diode_p) vp_source dec 20 10 10g
  let comparator[index] = onoise_total / gain
  let gate_capacitance[index] = gate_c
  let array_capacitance[index] = array_c
  let index = index + 1
  destroy all
end

* REFERRED TO THE CONVERTER INPUT
* The gates join the top plates after sampling, so the sampled signal is divided by
* (Ca+Cp+Cg)/(Ca+Cp). Cp is left out, which overstates the dilution.
let dilutions = (array_capacitance + gate_capacitance) / array_capacitance
let totals = sqrt((comparator * dilutions)^2 + 2 * kt / array_capacitance)
let worst = 0
if totals[1] > totals[0]
  let worst = 1
end
let ca = array_capacitance[worst]
let cg = gate_capacitance[worst]
let dilution = dilutions[worst]
let comparator_mv = 1000 * comparator[worst]
let sampling_mv = 1000 * sqrt(2 * kt / ca)
let total_mv = 1000 * totals[worst]
let gate_ff = 1e15 * cg
let array_pf = 1e12 * ca
let preamp_pole_mhz = 1e-6 * vecmin(pole)
echo "comparator_mv = $&comparator_mv"
echo "sampling_mv = $&sampling_mv"
echo "total_mv = $&total_mv"
echo "dilution = $&dilution"
echo "gate_ff = $&gate_ff"
echo "array_pf = $&array_pf"
echo "preamp_pole_mhz = $&preamp_pole_mhz"
.endc
.end
