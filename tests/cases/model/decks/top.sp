* model test deck
.include part.spice
.include "/abs/elsewhere/cells.spice"
r1 a 0 1k
.control
shell tclsh $ROOT/bench/resume_state.tcl run.sp
.endc
.end
