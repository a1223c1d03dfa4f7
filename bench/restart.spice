*ng_script
* =============================================================================
* restart.spice  --  bench restarted from its saved circuit state
* =============================================================================
* Sourced from a bench's control section at the end of a power-up transient,
* with restart_name, restart_params and project_root set. The state goes to
* NAME_state.txt, and the run's own deck (run.sp, as signoff names it) is
* loaded again as NAME_deck.sp, with every node voltage as a nodeset and
* restart_params set last (resume_state.tcl).
*
* The old deck is removed first, so that a failed rewrite stops the run
* rather than loading the deck of an earlier restart.

wrnodev {$restart_name}_state.txt
shell rm -f {$restart_name}_deck.sp
shell tclsh $project_root/bench/resume_state.tcl run.sp {$restart_name}_state.txt {$restart_name}_deck.sp $restart_params
source {$restart_name}_deck.sp
