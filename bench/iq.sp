* argbiasdac quiescent current at code zero
* =============================================================================
* iq.sp  --  supply current at code zero after power-up
* =============================================================================
* The supply ramps in 10 us and the current is averaged from 40 to 50 us. A
* dead reference would pass the limit, so the master current, 40/127 of the
* current in DUMP, must be at least 0.5 uA.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
alter vcode_select dc = 0
save vsupply#branch vdump#branch vloada#branch vloadb#branch vtester#branch
tran 1u 50u

let supply_current = -i(vsupply)
let dump_current = i(vdump)
let branch_current = -i(vloada) - i(vloadb) - i(vtester)
meas tran supply_average avg supply_current from=40u to=50u
meas tran dump_average avg dump_current from=40u to=50u
meas tran branch_average avg branch_current from=40u to=50u

let master_current = dump_average * 40 / 127
if master_current < 0.5e-6
  echo "Error: master current under 0.5 uA, so the reference is dead"
else
  let idd_ua = (supply_average - dump_average - branch_average) * 1e6
  print idd_ua
end
.endc

.end
