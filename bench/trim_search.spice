* =============================================================================
* trim_search.spice  --  tester's trim search at 27 C
* =============================================================================
* The tester's own procedure: full scale on IOUTA is read for each of the 16
* codes, and the code nearest 6.35 uA is kept. The circuit powers up at 27 C
* and trim code 0, its state is saved, and the run's own deck (run.sp, as
* signoff names it) is loaded again with that state as nodesets and the
* supply flat. The codes then follow each other in one transient, 10 us
* apart, each read at the end of its window, at reltol 1e-3 and trtol 56,
* which read within 1e-5 of the sign-off's reltol of 1e-4 and the default
* trtol (design failures, 6.2). The run's own deck is then loaded once more,
* clean, with the chosen code: the bench starts from a dead circuit at the
* corner's own temperature and the sign-off's time-step settings.

.control
set num_threads=1

* The restart script is read at run time, where no project path is filled in.
set project_root = "$ROOT"
option temp = 27

* power-up at trim code 0
alter vtrim_select dc = 0
save vloada#branch VDD
tran 1u 20u
let supply = v(VDD)
meas tran supply_level find supply at=19.9e-6
set vsup = "$&supply_level"
set restart_name = trim
set restart_params = "trim_code=0 supply_dc=$vsup"
source $ROOT/bench/restart.spice

* the 16 codes from the saved state
option temp = 27
option reltol = 1e-3 trtol = 56
let window = 10e-6
let edge = 20e-9
let points = vector(64)
let code = 0
while code < 16
  let points[4 * code] = code * window + edge
  let points[4 * code + 1] = code
  let points[4 * code + 2] = (code + 1) * window
  let points[4 * code + 3] = code
  let code = code + 1
end
let points[0] = 0
alter vtrim_select dc = 0
alter @vtrim_select[pwl] = points
save vloada#branch
tran 1u 160u

* vectors made before the transient stay in its constant plot
let window = 10e-6
let current = -i(vloada)
let best = -1
let best_error = 1
let code = 0
while code < 16
  let read_at = (code + 1) * window - 0.1e-6
  meas tran reading find current at=$&read_at
  let error = abs(reading - 6.35e-6)
  if error < best_error
    let best_error = error
    let best = code
  end
  let code = code + 1
end
set trim_code = "$&best"

* the bench's own deck, clean, with the chosen code
shell tclsh $ROOT/bench/resume_state.tcl run.sp - bench_deck.sp trim_code=$trim_code
source bench_deck.sp
echo "trim code $trim_code chosen at 27 C"
.endc
