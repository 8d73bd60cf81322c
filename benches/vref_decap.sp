Reference decoupling capacitance at 0.7 V
.option num_threads=1

* SOURCE
* The reference at 0.7 V through 1 kohm, so the current into vref is read from the drop.
vsource source 0 dc {vref} ac 1
rsource source vref 1k

xdut vref 0 sar_vref_decap

.control
set num_threads=1

* BIAS
op
let vref_dc_v = v(vref)
echo "vref_dc_v = $&vref_dc_v"

* ADMITTANCE AT 1 MHZ
ac lin 1 1meg 1meg
let admittance = (v(source) - v(vref)) / 1k / v(vref)
let susceptance_us = 1e6 * imag(admittance)
let capacitance_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
echo "susceptance_us = $&susceptance_us"
echo "capacitance_pf = $&capacitance_pf"
.endc
.end
