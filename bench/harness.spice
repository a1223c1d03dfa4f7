* =============================================================================
* harness.spice  --  supply, trim pins and loads around argbiasdac
* =============================================================================

.include ../spice/argbiasdac.spice

* supply, ramped up in 10 us from a dead circuit
* Every transient starts at VDD = 0, where the operating point is trivial. A
* cold operating point of the whole circuit at full supply does not always
* converge (see the design failures), so the benches avoid them. A transient
* over this 10 us ramp keeps its time step at 0.1 us or less, because with
* steps of 1 us the power-up failed now and then. A deck restarted from a
* saved state (resume_state.tcl) sets supply_dc to the full supply, which
* holds the supply flat from time zero.
.param supply_dc = 0
vsupply VDD 0 dc {supply_dc} pwl(0 {supply_dc} 10u {vdd})

* step holder: a source that drives nothing, with a breakpoint every 0.1 us
* over the ramp, so that a transient with a larger step limit still takes
* the ramp in steps of 0.1 us or less. The pulse width must not be zero,
* which ngspice reads as the whole run. A deck restarted with the supply
* flat moves the pulses past its end.
vramp_steps ramp_steps 0 pulse(0 0 {supply_dc > 0 ? 1 : 0} 100n 100n 100n 300n 34)
rramp_steps ramp_steps 0 1meg

* trim pins, each a gate on VDD behind 10 kohm; the select voltage is the code
.param trim_code = 8
vtrim_select trim_select 0 {trim_code}
btrim0 trim0_drive 0 v = v(VDD) * (floor((v(trim_select) + 0.25) / 1) - 2 * floor((v(trim_select) + 0.25) / 2))
btrim1 trim1_drive 0 v = v(VDD) * (floor((v(trim_select) + 0.25) / 2) - 2 * floor((v(trim_select) + 0.25) / 4))
btrim2 trim2_drive 0 v = v(VDD) * (floor((v(trim_select) + 0.25) / 4) - 2 * floor((v(trim_select) + 0.25) / 8))
btrim3 trim3_drive 0 v = v(VDD) * (floor((v(trim_select) + 0.25) / 8) - 2 * floor((v(trim_select) + 0.25) / 16))
rtrim0 trim0_drive TRIM0 10k
rtrim1 trim1_drive TRIM1 10k
rtrim2 trim2_drive TRIM2 10k
rtrim3 trim3_drive TRIM3 10k

* enable, a gate on VDD behind 10 kohm; a deck steps its level with a PWL
.param en_level = 1
ven_select en_select 0 {en_level}
ben en_drive 0 v = v(VDD) * v(en_select)
ren en_drive EN 10k

* integrator side: DUMP tied to VSS, receivers at 0.6 V
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
vloadc loadc 0 0.6
rloada loada IOUTA 1k
rloadb loadb IOUTB 1k
rloadc loadc IOUTC 1k

* tester behind the bond pad
xpad PAD bondpad
xesd_up   VDD PAD 0 diodevdd_2kv
xesd_down VDD PAD 0 diodevss_2kv
cpad PAD 0 0.5p
rtester PAD tester 1k
vtester tester 0 0.6
