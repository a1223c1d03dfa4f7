* argbiasdac current through each power-down clamp, asleep and awake
* =============================================================================
* clamp_leakage.sp  --  clamp currents with EN low and EN high
* =============================================================================
* The supply ramps with EN low and the circuit sleeps to 30 us, where each
* clamp's current is read: the leakage that the clamp holds its line
* against. The run is then repeated with EN high, where each clamp is off
* and its current is the leakage that it adds to a working line. The series
* devices of the start-up sense path and the VBPC replica are read too.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac

.control
set num_threads=1
alter vcode_select dc = 127
let read_at = 29.9e-6

* each clamp and series device by its name in the printout, and the same
* device inside the core, in the same order
set names = ( reference_mcsu reference_mcgn reference_mcnc reference_mcpg
+ reference_mcpc reference_mcdac reference_msue cascode_bias_mcpc
+ cascode_bias_mccb cascode_bias_mcot cascode_bias_mcnc cascode_bias_mcsm
+ cascode_bias_mcrf cascode_bias_mse output_mirror_mcng output_mirror_mcsm
+ output_mirror_mcd1 output_mirror_mcwu output_mirror_mcwd )
set devices = ( xreference.xmcsu.nsg13_lv_nmos
+ xreference.xmcgn.nsg13_lv_nmos xreference.xmcnc.nsg13_lv_nmos
+ xreference.xmcpg.nsg13_lv_pmos xreference.xmcpc.nsg13_lv_pmos
+ xreference.xmcdac.nsg13_lv_pmos xreference.xmsue.nsg13_lv_pmos
+ xcascode_bias.xmcpc.nsg13_lv_nmos xcascode_bias.xmccb.nsg13_lv_pmos
+ xcascode_bias.xmcot.nsg13_lv_pmos xcascode_bias.xmcnc.nsg13_lv_nmos
+ xcascode_bias.xmcsm.nsg13_lv_nmos xcascode_bias.xmcrf.nsg13_lv_nmos
+ xcascode_bias.xmse.nsg13_lv_pmos xoutput_mirror.xmcng.nsg13_lv_nmos
+ xoutput_mirror.xmcsm.nsg13_lv_nmos xoutput_mirror.xmcd1.nsg13_lv_nmos
+ xoutput_mirror.xmcwu.nsg13_lv_nmos xoutput_mirror.xmcwd.nsg13_lv_pmos )
set states = ( asleep awake )

* EN low, then EN high
foreach level 0 1
  let slot = $level + 1
  set state = $states[$&slot]
  alterparam en_level = $level
  reset
  save vsupply#branch
  foreach device $devices
    save @n.xdut.xcore.{$device}[ids]
  end
  tran 1u 30u
  let supply = -i(vsupply)
  meas tran supply_current find supply at=$&read_at
  let supply_na = supply_current * 1e9
  echo "{$state}_supply_na = $&supply_na"
  let index = 1
  foreach name $names
    set device = $devices[$&index]
    meas tran clamp find @n.xdut.xcore.{$device}[ids] at=$&read_at
    let clamp_na = abs(clamp) * 1e9
    echo "{$state}_{$name}_na = $&clamp_na"
    let index = index + 1
  end
end
.endc

.end
