* argbiasdac settling after code steps
* =============================================================================
* codestep.sp  --  settling of IOUTA after steps of the code
* =============================================================================
* The circuit powers up at code 0 and then walks 0, 1, 0, 127, 0, 1, each
* state held 20 us. A step has settled once IOUTA stays within 0.1 LSB of the
* state's final value, the mean of its last 1 us. The linearity window is
* taken from settle_us, so 0.1 LSB is the error that this leaves in DNL.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* -----------------------------------------------------------------------------
* Code walk
* -----------------------------------------------------------------------------

let first = 30e-6
let state = 20e-6
let edge = 20e-9
compose codes values 0 1 0 127 0 1
let points = vector(24)
let index = 0
while index < 6
  let points[4 * index] = first + (index - 1) * state + edge
  let points[4 * index + 1] = codes[index]
  let points[4 * index + 2] = first + index * state
  let points[4 * index + 3] = codes[index]
  let index = index + 1
end
let points[0] = 0
alter vcode_select dc = 0
alter @vcode_select[pwl] = points
save vloada#branch
tran 0.1u 130u

* -----------------------------------------------------------------------------
* Final value of every state
* -----------------------------------------------------------------------------
* Vectors made before the transient stay in its constant plot, so the walk is
* written out again here.

let first = 30e-6
let state = 20e-6
compose codes values 0 1 0 127 0 1
let current = -i(vloada)
let finals = vector(6)
let index = 0
while index < 6
  let state_end = first + index * state
  let state_start = state_end - 1e-6
  let reading = -1
  meas tran reading avg current from=$&state_start to=$&state_end
  let finals[index] = reading
  let index = index + 1
end
let lsb = (finals[3] - finals[4]) / 127
let tolerance = 0.1 * lsb

* -----------------------------------------------------------------------------
* Settling of each step
* -----------------------------------------------------------------------------
* The last crossing of the tolerance band is the settling time. A step still
* outside the band at the end of its state counts as the whole state.

let settle_us = 0
let step = 1
while step < 6
  let step_at = first + (step - 1) * state
  let step_end = step_at + state
  let check_at = step_end - 20e-9
  let deviation = abs(current - finals[step])
  let last_out = -1
  meas tran last_out when deviation=$&tolerance cross=last from=$&step_at to=$&step_end
  let end_deviation = 1
  meas tran end_deviation find deviation at=$&check_at
  if last_out < step_at or end_deviation > tolerance
    let settle = state
  else
    let settle = last_out - step_at
  end
  let settle = settle * 1e6
  let from_code = codes[step - 1]
  let to_code = codes[step]
  echo "step $&step, code $&from_code to $&to_code: settled after $&settle us"
  if settle > settle_us
    let settle_us = settle
  end
  let step = step + 1
end

if finals[3] - finals[4] < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let tolerance_na = tolerance * 1e9
  print settle_us tolerance_na
end
.endc

.end
