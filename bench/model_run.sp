* argbiasdac Verilog-A model at codes 127, 63, 64 and 0
* =============================================================================
* model_run.sp  --  the fitted model on the whole circuit's loads
* =============================================================================
* The same pins, loads and code windows as model_top.sp, with the compiled
* model in place of the transistors. bench/model.tcl writes the fitted
* parameters into the card of dac_fit and sets vdd.

.param vdd = 1.2
.include static_pins.spice

* supply, trim pins and receivers
vsupply VDD 0 dc 0 pwl(0 0 10u {vdd})
rtrim0 TRIM0 0 10k
rtrim1 TRIM1 0 10k
rtrim2 TRIM2 0 10k
rtrim3 TRIM3 0 10k
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
vloadc loadc 0 0.6
rloada loada IOUTA 1k
rloadb loadb IOUTB 1k
rloadc loadc IOUTC 1k
rtester PAD tester 1k
vtester tester 0 0.6

ndut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP dac_fit
.model dac_fit argbiasdac_model

.control
pre_osdi $ROOT/build/model/argbiasdac_model.osdi
set num_threads=1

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
let current = -i(vloada)
echo "code current" > model.txt
let index = 0
while index < 4
  let read_at = first + index * window - 0.1e-6
  let code = codes[index]
  meas tran reading find current at=$&read_at
  echo "$&code $&reading" >> model.txt
  let index = index + 1
end
.endc

.end
