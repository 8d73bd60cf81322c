Comparator trim: step, range and monotonicity
* reltol and trtol as in comparator_offset, for decisions at the 10 uV level.
.option num_threads=1 reltol=1e-5 vntol=1e-8 trtol=70
.include $ROOT/benches/comparator_trim.inc

.control
set num_threads=1
let common_modes = vector(4)
let common_modes[0] = 0.25
let common_modes[1] = 0.35
let common_modes[2] = 0.45
let common_modes[3] = 0.6
let balance = vector(128)
let full_positive = vector(4)
let full_negative = vector(4)
let level0 = 0
let level1 = 0
let vp = 0
let vn = 0

* BALANCE OF THE PREAMPLIFIER AT EVERY CODE
* The input difference that brings diode_p and diode_n together, from operating points at 0 and
* +1 mV, with the latch in reset. Codes 63 and 127 are also taken at the other common modes.
alter vhold dc = 1
let index = 0
while index < 4
  let cm = common_modes[index]
  let code_value = 0
  while code_value < 128
    let wanted = (index eq 0) or (code_value eq 63) or (code_value eq 127)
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
        let balance[code_value] = shift
      end
      if code_value eq 127
        let full_positive[index] = shift
      end
      if code_value eq 63
        let full_negative[index] = shift
      end
    end
    let code_value = code_value + 1
  end
  let index = index + 1
end
alter vhold dc = 0

* TRIP POINTS
* Clocked bisection at 0.25 V, as in comparator_offset, at the middle code and at full trim of
* either sign.
save outp outn
let trip_codes = vector(3)
let trip_codes[0] = 64
let trip_codes[1] = 127
let trip_codes[2] = 63
let trips = vector(3)
let index = 0
while index < 3
  let code_value = trip_codes[index]
  alter vcode dc = $&code_value
  let low = -0.025
  let high = 0.025
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    let vp = 0.25 + middle / 2
    let vn = 0.25 - middle / 2
    alter vp_source dc = $&vp
    alter vn_source dc = $&vn
    tran 0.5n 120n 0 5n
    let last = length(time) - 1
    let decided_high = v(outp)[last] - v(outn)[last]
    if decided_high > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[index] = (low + high) / 2
  let index = index + 1
end

* FIGURES
* Signed trim s = +code[5:0] with the sign bit high, -code[5:0] with it low. The balance gives
* the shape over every code and the trip points give the scale.
let signed_shift = vector(127)
let position = 0
while position < 127
  let s = position - 63
  if s ge 0
    let signed_shift[position] = balance[64 + s]
  else
    let signed_shift[position] = balance[0 - s]
  end
  let position = position + 1
end
let steps = vector(126)
let position = 0
while position < 126
  let steps[position] = signed_shift[position + 1] - signed_shift[position]
  let position = position + 1
end
let mean_step = (signed_shift[126] - signed_shift[0]) / 126
let trip_span = trips[1] - trips[2]
let scale = trip_span / (signed_shift[126] - signed_shift[0])
let trim_step_mv = 1e3 * vecmax(steps) * scale
let trim_smallest_step = vecmin(steps) / mean_step
let range_up = trips[1] - trips[0]
let range_down = trips[0] - trips[2]
let trim_range_mv = 1e3 * range_up
if range_down lt range_up
  let trim_range_mv = 1e3 * range_down
end
let trim_middle_mv = 1e3 * trips[0]
let trim_balance_error_pct = 100 * (scale - 1)
let cm_shift_positive = vecmax(full_positive - balance[64]) - vecmin(full_positive - balance[64])
let cm_shift_negative = vecmax(full_negative - balance[64]) - vecmin(full_negative - balance[64])
let trim_cm_shift_mv = 1e3 * cm_shift_positive
if cm_shift_negative gt cm_shift_positive
  let trim_cm_shift_mv = 1e3 * cm_shift_negative
end
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_smallest_step = $&trim_smallest_step"
echo "trim_middle_mv = $&trim_middle_mv"
echo "trim_balance_error_pct = $&trim_balance_error_pct"
echo "trim_cm_shift_mv = $&trim_cm_shift_mv"
let position = 0
while position < 127
  let s = position - 63
  let value = 1e3 * signed_shift[position] * scale
  echo "shift at $&s: $&value mV"
  let position = position + 1
end
.endc
.end
