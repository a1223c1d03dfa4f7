* argbiasdac whole circuit at codes 127, 63, 64 and 0
* =============================================================================
* model_top.sp  --  transistor readings that the model is judged against
* =============================================================================
* The circuit powers up at full scale after the trim search and then holds
* 63, 64 and 0, each for 10 us, twice the worst code-step settling. IOUTA is
* read on its receiver load 0.1 us before each step. Code 0 gives the
* endpoint LSB. bench/model.tcl runs this deck from the model bench.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
* codes after the power-up
let first = 30e-6
let window = 10e-6
let edge = 20e-9
compose codes values 127 63 64 0
let points = vector(16)
let index = 0
while index < 4
  let points[4 * index] = first + (index - 1) * window + edge
  let points[4 * index + 1] = codes[index]
  let points[4 * index + 2] = first + index * window
  let points[4 * index + 3] = codes[index]
  let index = index + 1
end
let points[0] = 0
alter vcode_select dc = 127
alter @vcode_select[pwl] = points
save vloada#branch
tran 1u 60u

* readings
let first = 30e-6
let window = 10e-6
compose codes values 127 63 64 0
let current = -i(vloada)
echo "trim_code code current" > circuit.txt
let index = 0
while index < 4
  let read_at = first + index * window - 0.1e-6
  let code = codes[index]
  meas tran reading find current at=$&read_at
  echo "$trim_code $&code $&reading" >> circuit.txt
  let index = index + 1
end
.endc

.end
