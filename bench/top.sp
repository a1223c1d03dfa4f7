* argbiasdac whole circuit with the test sequencer
* =============================================================================
* top.sp  --  walk mode at an 80 kHz tester clock, read at the pad
* =============================================================================
* The supply ramps up over the first 10 us, while the tester holds reset. Each
* of the 27 states (nine codes on A, then B, then C) is read 0.1 us before the
* edge that ends it. A last reading after the final edge checks that done is
* set and the state holds.

.include harness.spice
.include sequencer.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
alterparam cosim = 1
reset
tran 1u 358u

* reading 27 comes 5 us after the edge that sets done
let pad_current = -i(vtester)
let half = 0.5 * $vsup
set after_done = 27
echo "state current done" > states.txt
set state = 0
while $state <= $after_done
  let edge = $state + 3
  if $state = $after_done
    let edge = $state + 2
  end
  meas tran edge_time when v(tclk)=$&half rise=$&edge
  let read_at = edge_time - 0.1u
  if $state = $after_done
    let read_at = edge_time + 5u
  end
  meas tran reading find pad_current at=$&read_at
  meas tran done_level find v(DONE) at=$&read_at
  let done_share = done_level / $vsup
  echo "$state $&reading $&done_share" >> states.txt
  let next = $state + 1
  set state = "$&next"
end
.endc

.end
