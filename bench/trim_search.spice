* =============================================================================
* trim_search.spice  --  tester's trim search at 27 C
* =============================================================================
* The tester's own procedure: full scale on IOUTA is read for each of the 16
* codes, and the code nearest 6.35 uA is kept. The codes follow each other in
* one transient, 10 us apart after power-up, and each is read at the end of
* its window. The reset brings the chosen code in as a parameter and restores
* the corner's own temperature.

.control
set num_threads=1
option temp = 27

let window = 10e-6
let edge = 20e-9
let points = vector(64)
let code = 0
while code < 16
  let points[4 * code] = 10e-6 + code * window
  let points[4 * code + 1] = code
  let points[4 * code + 2] = 20e-6 + code * window - edge
  let points[4 * code + 3] = code
  let code = code + 1
end
alter vtrim_select dc = 0
alter @vtrim_select[pwl] = points
save vloada#branch VDD
tran 0.1u 170u

let current = -i(vloada)
let supply = v(VDD)
let window = 10e-6
let best = -1
let best_error = 1
let code = 0
while code < 16
  let read_at = 20e-6 + code * window - 0.1e-6
  meas tran reading find current at=$&read_at
  let error = abs(reading - 6.35e-6)
  if error < best_error
    let best_error = error
    let best = code
  end
  let code = code + 1
end
meas tran supply_level find supply at=169e-6
set vsup = "$&supply_level"
set trim_code = "$&best"

alterparam trim_code = $trim_code
reset
echo "trim code $trim_code chosen at 27 C"
.endc
