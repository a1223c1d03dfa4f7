* argbiasdac whole circuit with the test sequencer at a 10 MHz tester clock
* =============================================================================
* top_10mhz.sp  --  walk mode at the rated 10 MHz tester clock
* =============================================================================
* The tester holds test low until 20 us after the supply ramp, so the circuit
* has settled at code 0, then clocks the walk at 100 ns a state. Each of the 27
* states (nine codes on A, then B, then C) is read 5 ns before the edge that
* ends it, and once more 5 us after the last edge, where done must be set and
* branch C's full scale has settled.

.include ../bench/harness.spice
.include ../bench/sequencer.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include ../bench/trim_search.spice

.control
* Test rises 10 ns after the falling edge that follows the two edges of the
* reset release, since the 0.1 us that the 80 kHz bench allows there is a
* whole period here.
alterparam cosim = 1
alterparam tper = 100n
alterparam tfirst = 30u
alterparam ttest = 30.16u
reset
tran 10n 40u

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
  let edge_time = -1
  meas tran edge_time when v(tclk)=$&half rise=$&edge
  let read_at = edge_time - 5n
  if $state = $after_done
    let read_at = edge_time + 5u
  end
  let reading = -1
  let done_level = -1
  meas tran reading find pad_current at=$&read_at
  meas tran done_level find v(DONE) at=$&read_at
  let done_share = done_level / $vsup

  * A missed edge leaves a word in the table, which the reader refuses.
  if edge_time < 0 or done_level < 0
    echo "$state missing missing" >> states.txt
  else
    echo "$state $&reading $&done_share" >> states.txt
  end
  let next = $state + 1
  set state = "$&next"
end
.endc

.end
