* argbiasdac Verilog-A model over every code, branches A, B and C
* =============================================================================
* model_sweep.sp  --  model records: IOUTA, IOUTB and IOUTC at all 128 codes
* =============================================================================
* The model holds no state, so the codes are one DC sweep of the code select
* voltage, every branch on its receiver load at 0.6 V. meas/model_records.tcl
* writes the fitted card of dac_fit and sets vdd.

.param vdd = 1.2
.include static_pins.spice

* supply, trim pins and receivers
vsupply VDD 0 dc {vdd}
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
save vloada#branch vloadb#branch vloadc#branch
dc vcode_select 0 127 1

let current_a = -i(vloada)
let current_b = -i(vloadb)
let current_c = -i(vloadc)
echo "code current_a current_b current_c" > codes.txt
let code = 0
while code < 128
  let reading_a = current_a[code]
  let reading_b = current_b[code]
  let reading_c = current_c[code]
  echo "$&code $&reading_a $&reading_b $&reading_c" >> codes.txt
  let code = code + 1
end
.endc

.end
