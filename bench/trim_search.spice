* =============================================================================
* trim_search.spice  --  tester's trim search at 27 C
* =============================================================================
* The tester's own procedure: full scale on IOUTA is read for each of the 16
* codes, and the code nearest 6.35 uA is kept. Each reset reloads the corner's
* temperature, so 27 C is set again after it.

.control
set num_threads=1
op
let corner_temp = v(temperature)
let supply = v(VDD)
set tcorner = "$&corner_temp"
set vsup = "$&supply"

set code = 0
set best_error = 1
set trim_code = 8
while $code < 16
  alterparam trim_code = $code
  reset
  option temp = 27
  op
  let error = abs(-i(vloada) - 6.35e-6)
  if error < $best_error
    set best_error = "$&error"
    set trim_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

alterparam trim_code = $trim_code
reset
option temp = $tcorner
echo "trim code $trim_code chosen at 27 C"
.endc
