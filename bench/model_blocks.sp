* argbiasdac array and output mirror, parameters of the model
* =============================================================================
* model_blocks.sp  --  bit currents, branch gains and output conductance
* =============================================================================
* The reference runs at the trim code that the whole circuit chose. Every bit
* is on, each bit line passes a zero-volt meter on its way to the switches,
* and the summed current passes one more on its way into the output mirror,
* so the array itself feeds SUM. The receivers hold the three branches at
* 0.6 V until 40 us, then at 0.3 V and at 0.9 V for 10 us each.

.param trim_code = 8

* supply, ramped up in 10 us from a dead circuit, with a breakpoint every
* 0.1 us over the ramp as in the harness
vsupply VDD 0 dc 0 pwl(0 0 10u {vdd})
vramp_steps ramp_steps 0 pulse(0 0 0 100n 100n 0 200n 50)
rramp_steps ramp_steps 0 1meg

* trim pins and every code pin, each behind 10 kohm
vtrim_select trim_select 0 {trim_code}
.func trim_bit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
btrim0 trim0_drive 0 v = v(VDD) * trim_bit(v(trim_select) + 0.25, 1)
btrim1 trim1_drive 0 v = v(VDD) * trim_bit(v(trim_select) + 0.25, 2)
btrim2 trim2_drive 0 v = v(VDD) * trim_bit(v(trim_select) + 0.25, 4)
btrim3 trim3_drive 0 v = v(VDD) * trim_bit(v(trim_select) + 0.25, 8)
rtrim0 trim0_drive TRIM0 10k
rtrim1 trim1_drive TRIM1 10k
rtrim2 trim2_drive TRIM2 10k
rtrim3 trim3_drive TRIM3 10k
rcode  CODE VDD 10k

* enable tied high behind 10 kohm
ren EN VDD 10k

* bias
xreference    VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 IREF_CB VBP EN reference
xcascode_bias VDD 0 IREF_CB VBPC VBNC VSUM IBOTA EN cascode_bias

* array and bit meters
xdac_array VDD VBP VBPC ARRAY0 ARRAY1 ARRAY2 ARRAY3 ARRAY4 ARRAY5 ARRAY6 dac_array
vmeter0 ARRAY0 BIT0 0
vmeter1 ARRAY1 BIT1 0
vmeter2 ARRAY2 BIT2 0
vmeter3 ARRAY3 BIT3 0
vmeter4 ARRAY4 BIT4 0
vmeter5 ARRAY5 BIT5 0
vmeter6 ARRAY6 BIT6 0

* switches, SUM meter and output mirror
xdac_switch VDD 0 CODE CODE CODE CODE CODE CODE CODE
+           BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 SWITCHED DUMP dac_switch
vmeter_sum SWITCHED SUM 0
xoutput_mirror VDD 0 SUM VBNC VSUM IBOTA BRA BRB BRC EN output_mirror
vdump DUMP 0 0

* receivers
vloada loada 0 pwl(0 0.6 40u 0.6 40.02u 0.3 50u 0.3 50.02u 0.9)
vloadb loadb 0 pwl(0 0.6 40u 0.6 40.02u 0.3 50u 0.3 50.02u 0.9)
vloadc loadc 0 pwl(0 0.6 40u 0.6 40.02u 0.3 50u 0.3 50.02u 0.9)
rloada loada BRA 1k
rloadb loadb BRB 1k
rloadc loadc BRC 1k

.control
set num_threads=1
save vmeter0#branch vmeter1#branch vmeter2#branch vmeter3#branch
+    vmeter4#branch vmeter5#branch vmeter6#branch vmeter_sum#branch
+    vloada#branch vloadb#branch vloadc#branch BRA BRB BRC
tran 1u 60u

* bits at 0.6 V
echo "bit current" > bits.txt
foreach bit 0 1 2 3 4 5 6
  let current = i(vmeter$bit)
  meas tran reading find current at=39.9u
  echo "$bit $&reading" >> bits.txt
end

* branches at each receiver level
let current_a = -i(vloada)
let current_b = -i(vloadb)
let current_c = -i(vloadc)
let current_sum = i(vmeter_sum)
echo "load voltage_a current_a voltage_b current_b voltage_c current_c current_sum" > mirror.txt
foreach level 0.6 0.3 0.9
  let read_at = 39.9e-6
  if $level = 0.3
    let read_at = 49.9e-6
  end
  if $level = 0.9
    let read_at = 59.9e-6
  end
  meas tran reading_va find v(BRA) at=$&read_at
  meas tran reading_a find current_a at=$&read_at
  meas tran reading_vb find v(BRB) at=$&read_at
  meas tran reading_b find current_b at=$&read_at
  meas tran reading_vc find v(BRC) at=$&read_at
  meas tran reading_c find current_c at=$&read_at
  meas tran reading_sum find current_sum at=$&read_at
  echo "$level $&reading_va $&reading_a $&reading_vb $&reading_b $&reading_vc $&reading_c $&reading_sum" >> mirror.txt
end
.endc

.end
