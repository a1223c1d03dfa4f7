* =============================================================================
* harness.spice  --  supply, trim pins and loads around argbiasdac
* =============================================================================

.include ../spice/argbiasdac.spice

* supply, ramped up in 10 us from a dead circuit
* Every transient starts at VDD = 0, where the operating point is trivial. A
* cold operating point of the whole circuit at full supply does not always
* converge (see the design failures), so the benches avoid them.
* The ramp is cut into 40 segments: each corner is a breakpoint, which holds
* the solver's time step under 0.25 us while the circuit starts, whatever the
* deck's own step.
.param supply_dc = 0
vsupply VDD 0 dc {supply_dc} pwl(0 0 0.25u {vdd * 0.025} 0.5u {vdd * 0.05} 0.75u {vdd * 0.075} 1u {vdd * 0.1} 1.25u {vdd * 0.125} 1.5u {vdd * 0.15} 1.75u {vdd * 0.175} 2u {vdd * 0.2} 2.25u {vdd * 0.225} 2.5u {vdd * 0.25} 2.75u {vdd * 0.275} 3u {vdd * 0.3} 3.25u {vdd * 0.325} 3.5u {vdd * 0.35} 3.75u {vdd * 0.375} 4u {vdd * 0.4} 4.25u {vdd * 0.425} 4.5u {vdd * 0.45} 4.75u {vdd * 0.475} 5u {vdd * 0.5} 5.25u {vdd * 0.525} 5.5u {vdd * 0.55} 5.75u {vdd * 0.575} 6u {vdd * 0.6} 6.25u {vdd * 0.625} 6.5u {vdd * 0.65} 6.75u {vdd * 0.675} 7u {vdd * 0.7} 7.25u {vdd * 0.725} 7.5u {vdd * 0.75} 7.75u {vdd * 0.775} 8u {vdd * 0.8} 8.25u {vdd * 0.825} 8.5u {vdd * 0.85} 8.75u {vdd * 0.875} 9u {vdd * 0.9} 9.25u {vdd * 0.925} 9.5u {vdd * 0.95} 9.75u {vdd * 0.975} 10u {vdd * 1})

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

* integrator side: DUMP tied to VSS, receivers at 0.6 V
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
rloada loada IOUTA 1k
rloadb loadb IOUTB 1k

* tester behind the bond pad
xpad PAD bondpad
xesd_up   VDD PAD 0 diodevdd_2kv
xesd_down VDD PAD 0 diodevss_2kv
cpad PAD 0 0.5p
rtester PAD tester 1k
vtester tester 0 0.6
