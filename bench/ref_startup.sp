* argbiasdac reference start-up on a slow supply ramp
* =============================================================================
* ref_startup.sp  --  reference start-up on a 1 ms supply ramp
* =============================================================================

* supply: 0 to 1.32 V in 1 ms at every corner, then held
vsupply VDD 0 pwl(0 0 1m 1.32 1.1m 1.32)

* trim code 8, TRIM3 a logic one on the ramping supply
rtrim0 0 TRIM0 10k
rtrim1 0 TRIM1 10k
rtrim2 0 TRIM2 10k
rtrim3 VDD TRIM3 10k

xreference VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 IREF_CB IREF_DAC reference

* pin meters
vmeter_dac VBP IREF_DAC 0
vmeter_cb CB_INPUT IREF_CB 0

* loads: stand-ins for the dac_array master and the cascode_bias input
xmaster VDD VBP VBPC dac_master_stub
xcascode VDD 0 CB_INPUT VBPC cascode_bias_stub

.subckt dac_master_stub VDD VBP VBPC
XMUNIT MID VBP VDD VDD sg13_lv_pmos w=0.72u l=8.6u ng=1 m=40
XMCASC VBP VBPC MID VDD sg13_lv_pmos w=1u l=0.8u ng=1 m=40
.ends dac_master_stub

* The cascode gate comes from a diode and a resistor here, not from the
* cascode_bias cell, so VBPC does not follow the reference current.
.subckt cascode_bias_stub VDD VSS IREF_CB VBPC
XMINPUT IREF_CB IREF_CB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XMBIAS VBPC VBPC VDD VDD sg13_lv_pmos w=0.72u l=8.6u ng=1 m=1
XRBIAS0 VBPC RB1 VSS rhigh w=0.5u l=200u m=1 b=0
XRBIAS1 RB1 RB2 VSS rhigh w=0.5u l=200u m=1 b=0
XRBIAS2 RB2 RB3 VSS rhigh w=0.5u l=200u m=1 b=0
XRBIAS3 RB3 VSS VSS rhigh w=0.5u l=200u m=1 b=0
.ends cascode_bias_stub

.control
set num_threads=1
save VDD vmeter_dac#branch
tran 0.5u 1.1m

let current = i(vmeter_dac) / 2
meas tran final_current avg current from=1.09m to=1.1m

* Both measures start from a value that no real crossing gives, because a
* failed meas keeps whatever the vector held before.
let crossing_time = -1
let crossing_supply = -1
let threshold = 0.9 * final_current
meas tran crossing_time when current=threshold rise=1
meas tran crossing_supply find v(VDD) when current=threshold rise=1

if final_current < 1e-7
  echo "Error: reference current under 0.1 uA at the end of the run, so it never started"
else
  if crossing_time < 0 or crossing_time > 1m
    echo "Error: reference never reached 90% of its final current on the ramp"
  else
    let von_v = crossing_supply
    print von_v
  end
end
.endc

.end
