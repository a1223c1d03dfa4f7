* argbiasdac output stack and gate drive headroom at full scale
* =============================================================================
* headroom.sp  --  saturation margins at full scale, IOUTA at 0.3 V
* =============================================================================
* A margin is a device's drain-source voltage less the model's own saturation
* voltage (PSP's vdss), read at the end of a power-up at full scale. The
* source stack saturates at its top segment, while the lower five run in
* triode by design, so the stack's margin is the top segment's. The gate
* drive is the OTA's output pair, PMOS above the gate and NMOS below. The
* receiver's 1 kohm is shorted, so that IOUTA sits at 0.3 V itself.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
alter vloada dc = 0.3
alter rloada = 1m
save vloada#branch
+ @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xoutput_mirror.xm10.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm10.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vds] @n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vdss]
tran 1u 40u

* -----------------------------------------------------------------------------
* Readings at the end of the power-up
* -----------------------------------------------------------------------------

let current = -i(vloada)
let cascode = @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vds] - @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vdss]
let source = @n.xdut.xcore.xoutput_mirror.xm10.nsg13_lv_nmos[vds] - @n.xdut.xcore.xoutput_mirror.xm10.nsg13_lv_nmos[vdss]
let drive_up = abs(@n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vdss])
let drive_down = @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vds] - @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vdss]
meas tran full_scale find current at=39.9u
meas tran cascode_v find cascode at=39.9u
meas tran source_v find source at=39.9u
meas tran drive_up_v find drive_up at=39.9u
meas tran drive_down_v find drive_down at=39.9u

if full_scale < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let cascode_margin_mv = cascode_v * 1e3
  let source_margin_mv = source_v * 1e3
  let stack_margin_mv = min(cascode_margin_mv, source_margin_mv)
  let drive_margin_mv = min(drive_up_v, drive_down_v) * 1e3
  print cascode_margin_mv source_margin_mv stack_margin_mv drive_margin_mv
end
.endc

.end
