* argbiasdac drawn unit array, bit currents
* =============================================================================
* array.sp  --  seven bit currents of the array into the switches
* =============================================================================
* The reference runs at its untrimmed code, since the figure is a ratio of
* bit currents. Every bit is switched into SUM, which the output mirror holds
* at VSUM, and each bit line passes a zero-volt meter.

* The blocks around the array are their schematics. They are included here
* rather than listed as cells, because the array's configuration signs off
* the drawn array alone.
.include ../build/netlist/reference.spice
.include ../build/netlist/cascode_bias.spice
.include ../build/netlist/dac_switch.spice
.include ../build/netlist/output_mirror.spice

* supply, ramped up in 10 us from a dead circuit
vsupply VDD 0 dc 0 pwl(0 0 10u {vdd})

* trim code 1000 and every code pin high, each behind 10 kohm
rtrim0 TRIM0 0   10k
rtrim1 TRIM1 0   10k
rtrim2 TRIM2 0   10k
rtrim3 TRIM3 VDD 10k
rcode  CODE  VDD 10k

* enable tied high behind 10 kohm
ren EN VDD 10k

* bias
xreference    VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 IREF_CB VBP EN reference
xcascode_bias VDD 0 IREF_CB VBPC VBNC VSUM IBOTA EN cascode_bias

* array and meters
xdac_array VDD VBP VBPC ARRAY0 ARRAY1 ARRAY2 ARRAY3 ARRAY4 ARRAY5 ARRAY6 dac_array
vmeter0 ARRAY0 BIT0 0
vmeter1 ARRAY1 BIT1 0
vmeter2 ARRAY2 BIT2 0
vmeter3 ARRAY3 BIT3 0
vmeter4 ARRAY4 BIT4 0
vmeter5 ARRAY5 BIT5 0
vmeter6 ARRAY6 BIT6 0

* switches, output mirror and receiver loads
xdac_switch VDD 0 CODE CODE CODE CODE CODE CODE CODE
+           BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 SUM DUMP dac_switch
xoutput_mirror VDD 0 SUM VBNC VSUM IBOTA BRA BRB BRC EN output_mirror
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
vloadc loadc 0 0.6
rloada loada BRA 1k
rloadb loadb BRB 1k
rloadc loadc BRC 1k

.control
set num_threads=1
save vmeter0#branch vmeter1#branch vmeter2#branch vmeter3#branch
+    vmeter4#branch vmeter5#branch vmeter6#branch
tran 0.1u 40u

echo "bit current" > bits.txt
foreach bit 0 1 2 3 4 5 6
  let current = i(vmeter$bit)
  meas tran reading avg current from=35u to=40u
  echo "$bit $&reading" >> bits.txt
end
.endc

.end
