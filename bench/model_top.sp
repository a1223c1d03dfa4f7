* argbiasdac whole circuit at codes 127, 63, 64 and 0
* =============================================================================
* model_top.sp  --  transistor readings that the model is judged against
* =============================================================================
* After the trim search the circuit powers up at full scale, and its state
* is saved. The run's own deck is loaded again with that state as nodesets
* and the supply flat, and then holds 127, 63, 64 and 0, each for 10 us,
* twice the worst code-step settling. IOUTA is read on its receiver load
* 0.1 us before each step, and code 0 gives the endpoint LSB. As in the
* linearity bench, the power-up keeps the sign-off's reltol and the codes
* run at reltol 1e-3 and trtol 56, which takes a third of the CPU time.
* bench/model.tcl runs this deck from the model bench.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* -----------------------------------------------------------------------------
* Power-up at full scale, and the saved state
* -----------------------------------------------------------------------------

save vloada#branch
tran 1u 30u
let powered_a = -i(vloada)
meas tran powered_fs find powered_a at=29.9e-6
set powered = "$&powered_fs"
set restart_name = codes
set restart_params = "code=127 trim_code=$trim_code supply_dc=$vsup"
source $ROOT/bench/restart.spice

* -----------------------------------------------------------------------------
* Codes from the saved state
* -----------------------------------------------------------------------------

let window = 10e-6
let edge = 10e-9
compose codes values 127 63 64 0
let points = vector(16)
let index = 0
while index < 4
  let points[4 * index] = index * window + edge
  let points[4 * index + 1] = codes[index]
  let points[4 * index + 2] = (index + 1) * window
  let points[4 * index + 3] = codes[index]
  let index = index + 1
end
let points[0] = 0
alter vcode_select dc = 127
alter @vcode_select[pwl] = points
option reltol = 1e-3 trtol = 56
save vloada#branch
tran 1u 40u

* -----------------------------------------------------------------------------
* Readings
* -----------------------------------------------------------------------------
* Full scale at the end of the power-up goes with them, so that the script
* can check that the restarted deck carries the powered-up circuit.

let window = 10e-6
compose codes values 127 63 64 0
let current = -i(vloada)
echo "trim_code code current" > circuit.txt
let index = 0
while index < 4
  let read_at = (index + 1) * window - 0.1e-6
  let code = codes[index]
  meas tran reading find current at=$&read_at
  echo "$trim_code $&code $&reading" >> circuit.txt
  let index = index + 1
end
echo "powered resumed" > restart.txt
meas tran resumed_fs find current at=9.9e-6
echo "$powered $&resumed_fs" >> restart.txt
.endc

.end
