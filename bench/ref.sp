* argbiasdac reference current and trim
* =============================================================================
* ref.sp  --  reference current over the trim codes at 27 C
* =============================================================================

* supply
vsupply VDD 0 {vdd}

* trim pins, each driven to 0 or VDD behind 10 kohm
.param trim_code = 8
vtrim0 trim0_drive 0 {vdd * (floor(trim_code / 1) % 2)}
vtrim1 trim1_drive 0 {vdd * (floor(trim_code / 2) % 2)}
vtrim2 trim2_drive 0 {vdd * (floor(trim_code / 4) % 2)}
vtrim3 trim3_drive 0 {vdd * (floor(trim_code / 8) % 2)}
rtrim0 trim0_drive TRIM0 10k
rtrim1 trim1_drive TRIM1 10k
rtrim2 trim2_drive TRIM2 10k
rtrim3 trim3_drive TRIM3 10k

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

* corner temperature
btemp temperature 0 v=temper
rtemp temperature 0 1k

.control
set num_threads=1

* corner temperature, kept before the search resets the circuit
op
let corner_temperature = v(temperature)
set tcorner = "$&corner_temperature"

* -----------------------------------------------------------------------------
* Trim search at 27 C
* -----------------------------------------------------------------------------
* Each op runs on an emptied plot list, so a failed op leaves no old current
* to read and the run stops with an error.

set code = 0
set best_code = -1
set best_error = 1
set default_current = 0
while $code < 16
  alterparam trim_code = $code
  reset
  option temp = 27
  destroy all
  op
  let current = i(vmeter_dac) / 2
  echo "code $code: $&current A"
  if $code = 8
    set default_current = "$&current"
  end
  let error = abs(current - 1e-6)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_current = "$&current"
  end
  let next = $code + 1
  set code = "$&next"
end

* -----------------------------------------------------------------------------
* Corner temperature at the chosen code
* -----------------------------------------------------------------------------

alterparam trim_code = $best_code
reset
option temp = $tcorner
destroy all
op
let corner_current = i(vmeter_dac) / 2
echo "trim code $best_code at $tcorner C: $&corner_current A"

* figures, withheld when the reference is dead
if $default_current < 1e-7
  echo "Error: reference current under 0.1 uA at code 8, so it is dead"
else
  let iref_default_ua = $default_current * 1e6
  let iref_trimmed_ua = $best_current * 1e6
  let trim_code = $best_code
  print iref_default_ua iref_trimmed_ua trim_code
end
.endc

.end
