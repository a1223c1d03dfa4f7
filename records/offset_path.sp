* argbiasdac current paths into SUM and branch A at code 0
* =============================================================================
* offset_path.sp  --  where the current at code 0 comes from
* =============================================================================
* After the trim search the circuit powers up at code 0, and each current
* into SUM and into branch A's node is read at the end of the power-up. The
* keeper's share is what the input stack sinks beyond the pedestal and the
* SUM clamp, since the array's switches and the OTA's gate carry no current
* into SUM at code 0.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include ../bench/trim_search.spice

.control
alterparam code = 0
reset
save vloada#branch v(xdut.xcore.SUM) v(xdut.VSUM) v(xdut.xcore.xoutput_mirror.ng)
+ @n.xdut.xcore.xoutput_mirror.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xoutput_mirror.xm65.nsg13_lv_pmos[ids] @n.xdut.xcore.xoutput_mirror.xm66.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xoutput_mirror.xm71.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vdss]
tran 1u 60u

* -----------------------------------------------------------------------------
* Readings at the end of the power-up
* -----------------------------------------------------------------------------

let pin = -i(vloada)
let below = v(xdut.VSUM) - v(xdut.xcore.SUM)
let pulldown = @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vds] - @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vdss]
meas tran pin_a find pin at=59.9u
meas tran input_stack find @n.xdut.xcore.xoutput_mirror.xm1.nsg13_lv_nmos[ids] at=59.9u
meas tran stack_a find @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[ids] at=59.9u
meas tran pedestal_input find @n.xdut.xcore.xoutput_mirror.xm65.nsg13_lv_pmos[ids] at=59.9u
meas tran pedestal_a find @n.xdut.xcore.xoutput_mirror.xm66.nsg13_lv_pmos[ids] at=59.9u
meas tran clamp find @n.xdut.xcore.xoutput_mirror.xm71.nsg13_lv_nmos[ids] at=59.9u
meas tran sum_below find below at=59.9u
meas tran gate find v(xdut.xcore.xoutput_mirror.ng) at=59.9u
meas tran pulldown_margin find pulldown at=59.9u

if input_stack < 50e-9
  echo "Error: the input stack sinks under 50 nA at code 0, so the pedestal is dead"
else
  let offset_a_na = pin_a * 1e9
  let input_stack_na = input_stack * 1e9
  let stack_a_na = stack_a * 1e9
  let pedestal_input_na = abs(pedestal_input) * 1e9
  let pedestal_a_na = abs(pedestal_a) * 1e9
  let clamp_na = clamp * 1e9
  let keeper_na = input_stack_na - pedestal_input_na - clamp_na
  let branch_excess_na = stack_a_na - input_stack_na
  let sum_below_vsum_mv = sum_below * 1e3
  let gate_mv = gate * 1e3
  let pulldown_margin_mv = pulldown_margin * 1e3
  print offset_a_na input_stack_na stack_a_na pedestal_input_na pedestal_a_na clamp_na keeper_na
  print branch_excess_na sum_below_vsum_mv gate_mv pulldown_margin_mv
end
.endc

.end
