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
*
* Each segment of the source stack is five instances, whose names (xm10[4]
* to xm10[0]) ngspice cannot address with @, because it takes the first
* bracket for the parameter's. The top segment is therefore read on a probe
* outside the circuit: one instance of the same size, driven through unity
* followers to the gate, drain and source voltages of branch A's top
* segment, which gives the same vds and vdss as each of its instances.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

* probe of one instance of branch A's top segment
efinger_gate   finger_gate   0 xdut.xcore.xoutput_mirror.ng   0 1
efinger_drain  finger_drain  0 xdut.xcore.xoutput_mirror.na   0 1
efinger_source finger_source 0 xdut.xcore.xoutput_mirror.nas1 0 1
xfinger finger_drain finger_gate finger_source 0 sg13_lv_nmos w=14u l=0.18u ng=2 m=1

.control
alter vloada dc = 0.3
alter rloada = 1m
save vloada#branch
+ @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vdss]
+ @n.xfinger.nsg13_lv_nmos[vds] @n.xfinger.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vds] @n.xdut.xcore.xoutput_mirror.xm29.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vds] @n.xdut.xcore.xoutput_mirror.xm34.nsg13_lv_nmos[vdss]
tran 1u 40u

* -----------------------------------------------------------------------------
* Readings at the end of the power-up
* -----------------------------------------------------------------------------

let current = -i(vloada)
let cascode = @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vds] - @n.xdut.xcore.xoutput_mirror.xm9.nsg13_lv_nmos[vdss]
let source = @n.xfinger.nsg13_lv_nmos[vds] - @n.xfinger.nsg13_lv_nmos[vdss]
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
