Comparator trip point at one trim code, 0.25 V common mode
* The code comes from trim_code.inc in the run folder, which the calibration command writes.
.option num_threads=1 reltol=1e-5 vntol=1e-8 trtol=70
.include trim_code.inc
.include $ROOT/benches/comparator_trim.inc

.control
set num_threads=1
save outp outn
let code_value = trim_code
alter vcode dc = $&code_value

* BISECTION
* As in comparator_offset: within +-25 mV in 12 clocked decisions.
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
let trip_mv = 1e3 * (low + high) / 2
echo "trip_mv = $&trip_mv"
.endc
.end
