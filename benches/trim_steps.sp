Trim steps of the comparator for the real-number model
.option num_threads=1 reltol=1e-5 vntol=1e-8
.include $ROOT/benches/comparator_trim.inc

.control
set num_threads=1
let codes = vector(9)
let codes[0] = 64
let codes[1] = 65
let codes[2] = 66
let codes[3] = 68
let codes[4] = 72
let codes[5] = 80
let codes[6] = 96
let codes[7] = 127
let codes[8] = 63
let common_modes = vector(4)
let common_modes[0] = 0.25
let common_modes[1] = 0.35
let common_modes[2] = 0.45
let common_modes[3] = 0.6
let balance = vector(9)
let full_span = vector(4)
let level0 = 0
let level1 = 0
let vp = 0
let vn = 0

* BALANCE OF THE PREAMPLIFIER
* As in comparator_trim: the input difference that brings diode_p and diode_n together, from
* operating points at 0 and +1 mV. At 0.25 V every code of the list, elsewhere 64, 127 and 63.
alter vhold dc = 1
let index = 0
while index < 4
  let cm = common_modes[index]
  let entry = 0
  while entry < 9
    let code_value = codes[entry]
    let wanted = (index eq 0) or (entry eq 0) or (entry ge 7)
    if wanted
      alter vcode dc = $&code_value
      alter vp_source dc = $&cm
      alter vn_source dc = $&cm
      op
      let level0 = v(xdut.diode_p) - v(xdut.diode_n)
      destroy all
      let vp = cm + 0.0005
      let vn = cm - 0.0005
      alter vp_source dc = $&vp
      alter vn_source dc = $&vn
      op
      let level1 = v(xdut.diode_p) - v(xdut.diode_n)
      destroy all
      let shift = -1e-3 * level0 / (level1 - level0)
      if index eq 0
        let balance[entry] = shift
      end
      if entry eq 0
        let middle = shift
      end
      if entry eq 7
        let positive = shift
      end
      if entry eq 8
        let full_span[index] = positive - shift
      end
    end
    let entry = entry + 1
  end
  let index = index + 1
end

* STEPS
let bit = 0
while bit < 6
  let value = balance[bit + 1] - balance[0]
  echo "trim_step_$&bit = $&value"
  let bit = bit + 1
end
let trim_negative = (balance[0] - balance[8]) / (balance[7] - balance[0])
let trim_cm035 = full_span[1] / full_span[0]
let trim_cm045 = full_span[2] / full_span[0]
let trim_cm060 = full_span[3] / full_span[0]
echo "trim_negative = $&trim_negative"
echo "trim_cm035 = $&trim_cm035"
echo "trim_cm045 = $&trim_cm045"
echo "trim_cm060 = $&trim_cm060"
.endc
.end
