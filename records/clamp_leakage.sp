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

* EN low
alterparam en_level = 0
reset
save vsupply#branch @n.xdut.xcore.xreference.xmcsu.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcgn.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcnc.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcpg.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmcpc.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmcdac.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmsue.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcpc.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmccb.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcot.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcnc.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmcsm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmcrf.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmse.nsg13_lv_pmos[ids] @n.xdut.xcore.xoutput_mirror.xmcng.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcsm.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcd1.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcwu.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcwd.nsg13_lv_pmos[ids]
tran 1u 30u
let supply = -i(vsupply)
meas tran supply_current find supply at=$&read_at
let supply_na = supply_current * 1e9
echo "asleep_supply_na = $&supply_na"
meas tran reference_mcsu find @n.xdut.xcore.xreference.xmcsu.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcsu_na = abs(reference_mcsu) * 1e9
echo "asleep_reference_mcsu_na = $&reference_mcsu_na"
meas tran reference_mcgn find @n.xdut.xcore.xreference.xmcgn.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcgn_na = abs(reference_mcgn) * 1e9
echo "asleep_reference_mcgn_na = $&reference_mcgn_na"
meas tran reference_mcnc find @n.xdut.xcore.xreference.xmcnc.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcnc_na = abs(reference_mcnc) * 1e9
echo "asleep_reference_mcnc_na = $&reference_mcnc_na"
meas tran reference_mcpg find @n.xdut.xcore.xreference.xmcpg.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcpg_na = abs(reference_mcpg) * 1e9
echo "asleep_reference_mcpg_na = $&reference_mcpg_na"
meas tran reference_mcpc find @n.xdut.xcore.xreference.xmcpc.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcpc_na = abs(reference_mcpc) * 1e9
echo "asleep_reference_mcpc_na = $&reference_mcpc_na"
meas tran reference_mcdac find @n.xdut.xcore.xreference.xmcdac.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcdac_na = abs(reference_mcdac) * 1e9
echo "asleep_reference_mcdac_na = $&reference_mcdac_na"
meas tran reference_msue find @n.xdut.xcore.xreference.xmsue.nsg13_lv_pmos[ids] at=$&read_at
let reference_msue_na = abs(reference_msue) * 1e9
echo "asleep_reference_msue_na = $&reference_msue_na"
meas tran cascode_bias_mcpc find @n.xdut.xcore.xcascode_bias.xmcpc.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcpc_na = abs(cascode_bias_mcpc) * 1e9
echo "asleep_cascode_bias_mcpc_na = $&cascode_bias_mcpc_na"
meas tran cascode_bias_mccb find @n.xdut.xcore.xcascode_bias.xmccb.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mccb_na = abs(cascode_bias_mccb) * 1e9
echo "asleep_cascode_bias_mccb_na = $&cascode_bias_mccb_na"
meas tran cascode_bias_mcot find @n.xdut.xcore.xcascode_bias.xmcot.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mcot_na = abs(cascode_bias_mcot) * 1e9
echo "asleep_cascode_bias_mcot_na = $&cascode_bias_mcot_na"
meas tran cascode_bias_mcnc find @n.xdut.xcore.xcascode_bias.xmcnc.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcnc_na = abs(cascode_bias_mcnc) * 1e9
echo "asleep_cascode_bias_mcnc_na = $&cascode_bias_mcnc_na"
meas tran cascode_bias_mcsm find @n.xdut.xcore.xcascode_bias.xmcsm.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcsm_na = abs(cascode_bias_mcsm) * 1e9
echo "asleep_cascode_bias_mcsm_na = $&cascode_bias_mcsm_na"
meas tran cascode_bias_mcrf find @n.xdut.xcore.xcascode_bias.xmcrf.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcrf_na = abs(cascode_bias_mcrf) * 1e9
echo "asleep_cascode_bias_mcrf_na = $&cascode_bias_mcrf_na"
meas tran cascode_bias_mse find @n.xdut.xcore.xcascode_bias.xmse.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mse_na = abs(cascode_bias_mse) * 1e9
echo "asleep_cascode_bias_mse_na = $&cascode_bias_mse_na"
meas tran output_mirror_mcng find @n.xdut.xcore.xoutput_mirror.xmcng.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcng_na = abs(output_mirror_mcng) * 1e9
echo "asleep_output_mirror_mcng_na = $&output_mirror_mcng_na"
meas tran output_mirror_mcsm find @n.xdut.xcore.xoutput_mirror.xmcsm.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcsm_na = abs(output_mirror_mcsm) * 1e9
echo "asleep_output_mirror_mcsm_na = $&output_mirror_mcsm_na"
meas tran output_mirror_mcd1 find @n.xdut.xcore.xoutput_mirror.xmcd1.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcd1_na = abs(output_mirror_mcd1) * 1e9
echo "asleep_output_mirror_mcd1_na = $&output_mirror_mcd1_na"
meas tran output_mirror_mcwu find @n.xdut.xcore.xoutput_mirror.xmcwu.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcwu_na = abs(output_mirror_mcwu) * 1e9
echo "asleep_output_mirror_mcwu_na = $&output_mirror_mcwu_na"
meas tran output_mirror_mcwd find @n.xdut.xcore.xoutput_mirror.xmcwd.nsg13_lv_pmos[ids] at=$&read_at
let output_mirror_mcwd_na = abs(output_mirror_mcwd) * 1e9
echo "asleep_output_mirror_mcwd_na = $&output_mirror_mcwd_na"

* EN high
alterparam en_level = 1
reset
save vsupply#branch @n.xdut.xcore.xreference.xmcsu.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcgn.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcnc.nsg13_lv_nmos[ids] @n.xdut.xcore.xreference.xmcpg.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmcpc.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmcdac.nsg13_lv_pmos[ids] @n.xdut.xcore.xreference.xmsue.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcpc.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmccb.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcot.nsg13_lv_pmos[ids] @n.xdut.xcore.xcascode_bias.xmcnc.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmcsm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmcrf.nsg13_lv_nmos[ids] @n.xdut.xcore.xcascode_bias.xmse.nsg13_lv_pmos[ids] @n.xdut.xcore.xoutput_mirror.xmcng.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcsm.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcd1.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcwu.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xmcwd.nsg13_lv_pmos[ids]
tran 1u 30u
let supply = -i(vsupply)
meas tran supply_current find supply at=$&read_at
let supply_na = supply_current * 1e9
echo "awake_supply_na = $&supply_na"
meas tran reference_mcsu find @n.xdut.xcore.xreference.xmcsu.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcsu_na = abs(reference_mcsu) * 1e9
echo "awake_reference_mcsu_na = $&reference_mcsu_na"
meas tran reference_mcgn find @n.xdut.xcore.xreference.xmcgn.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcgn_na = abs(reference_mcgn) * 1e9
echo "awake_reference_mcgn_na = $&reference_mcgn_na"
meas tran reference_mcnc find @n.xdut.xcore.xreference.xmcnc.nsg13_lv_nmos[ids] at=$&read_at
let reference_mcnc_na = abs(reference_mcnc) * 1e9
echo "awake_reference_mcnc_na = $&reference_mcnc_na"
meas tran reference_mcpg find @n.xdut.xcore.xreference.xmcpg.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcpg_na = abs(reference_mcpg) * 1e9
echo "awake_reference_mcpg_na = $&reference_mcpg_na"
meas tran reference_mcpc find @n.xdut.xcore.xreference.xmcpc.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcpc_na = abs(reference_mcpc) * 1e9
echo "awake_reference_mcpc_na = $&reference_mcpc_na"
meas tran reference_mcdac find @n.xdut.xcore.xreference.xmcdac.nsg13_lv_pmos[ids] at=$&read_at
let reference_mcdac_na = abs(reference_mcdac) * 1e9
echo "awake_reference_mcdac_na = $&reference_mcdac_na"
meas tran reference_msue find @n.xdut.xcore.xreference.xmsue.nsg13_lv_pmos[ids] at=$&read_at
let reference_msue_na = abs(reference_msue) * 1e9
echo "awake_reference_msue_na = $&reference_msue_na"
meas tran cascode_bias_mcpc find @n.xdut.xcore.xcascode_bias.xmcpc.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcpc_na = abs(cascode_bias_mcpc) * 1e9
echo "awake_cascode_bias_mcpc_na = $&cascode_bias_mcpc_na"
meas tran cascode_bias_mccb find @n.xdut.xcore.xcascode_bias.xmccb.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mccb_na = abs(cascode_bias_mccb) * 1e9
echo "awake_cascode_bias_mccb_na = $&cascode_bias_mccb_na"
meas tran cascode_bias_mcot find @n.xdut.xcore.xcascode_bias.xmcot.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mcot_na = abs(cascode_bias_mcot) * 1e9
echo "awake_cascode_bias_mcot_na = $&cascode_bias_mcot_na"
meas tran cascode_bias_mcnc find @n.xdut.xcore.xcascode_bias.xmcnc.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcnc_na = abs(cascode_bias_mcnc) * 1e9
echo "awake_cascode_bias_mcnc_na = $&cascode_bias_mcnc_na"
meas tran cascode_bias_mcsm find @n.xdut.xcore.xcascode_bias.xmcsm.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcsm_na = abs(cascode_bias_mcsm) * 1e9
echo "awake_cascode_bias_mcsm_na = $&cascode_bias_mcsm_na"
meas tran cascode_bias_mcrf find @n.xdut.xcore.xcascode_bias.xmcrf.nsg13_lv_nmos[ids] at=$&read_at
let cascode_bias_mcrf_na = abs(cascode_bias_mcrf) * 1e9
echo "awake_cascode_bias_mcrf_na = $&cascode_bias_mcrf_na"
meas tran cascode_bias_mse find @n.xdut.xcore.xcascode_bias.xmse.nsg13_lv_pmos[ids] at=$&read_at
let cascode_bias_mse_na = abs(cascode_bias_mse) * 1e9
echo "awake_cascode_bias_mse_na = $&cascode_bias_mse_na"
meas tran output_mirror_mcng find @n.xdut.xcore.xoutput_mirror.xmcng.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcng_na = abs(output_mirror_mcng) * 1e9
echo "awake_output_mirror_mcng_na = $&output_mirror_mcng_na"
meas tran output_mirror_mcsm find @n.xdut.xcore.xoutput_mirror.xmcsm.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcsm_na = abs(output_mirror_mcsm) * 1e9
echo "awake_output_mirror_mcsm_na = $&output_mirror_mcsm_na"
meas tran output_mirror_mcd1 find @n.xdut.xcore.xoutput_mirror.xmcd1.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcd1_na = abs(output_mirror_mcd1) * 1e9
echo "awake_output_mirror_mcd1_na = $&output_mirror_mcd1_na"
meas tran output_mirror_mcwu find @n.xdut.xcore.xoutput_mirror.xmcwu.nsg13_lv_nmos[ids] at=$&read_at
let output_mirror_mcwu_na = abs(output_mirror_mcwu) * 1e9
echo "awake_output_mirror_mcwu_na = $&output_mirror_mcwu_na"
meas tran output_mirror_mcwd find @n.xdut.xcore.xoutput_mirror.xmcwd.nsg13_lv_pmos[ids] at=$&read_at
let output_mirror_mcwd_na = abs(output_mirror_mcwd) * 1e9
echo "awake_output_mirror_mcwd_na = $&output_mirror_mcwd_na"
.endc

.end
