..
   ============================================================================
   failures.rst  --  design failures met, with cause and fix
   ============================================================================

################
Design failures
################

Each failure below was met in simulation of the schematic. It gives the case
that failed, its cause and the fix that went into the design.

1. Reference
============

1.1 Cascode of the 1x device in triode
   A resistor-biased cascode on the 1x device of the pair sat in triode,
   because its gate voltage VGN is only 0.15 to 0.2 V in weak inversion. The
   output ratio was 5% off and the current rose as R to the power -1.3 over
   the trim. Fix: a diode stacked on the 1x device sets the cascode gate, and
   the 8x device has a cascode of 8 times the size.

1.2 Supply sensitivity of the PMOS mirror
   A plain long-channel PMOS mirror let IREF_DAC move 1.6% from 1.08 to
   1.32 V at tt. Fix: low-voltage PMOS cascodes with their own small bias
   branch.

1.3 Leakage of the trim switches
   Trim switches of W 50 um and L 0.5 um leaked 62 nA at ff and 27 C, so the
   step from trim code 0 to 1 was not monotonic at the fast corner. Fix:
   minimum channel length, which leaks far less per square here, and a
   narrower switch.

1.4 Corner spread beyond the trim range
   With long resistor segments the untrimmed current spread 1.73 times from
   fast to slow, more than 16 codes with 4.8% steps can cover, so code 15 was
   best at slow. Fix: the resistor is built from minimum-length rhigh units,
   whose fixed head resistance does not follow the sheet corner, and the
   segment values were stretched.

1.5 Supply sensitivity at fast and 85 C
   The outputs' lower drains sat at VGN, only 3 UT at ff and 85 C, so
   IREF_DAC moved 1.3% over the supply range. Fix: the IREF_DAC cascode at
   half density raises that drain by UT ln 2, and small start-up pull-downs
   cut the leakage into the PMOS gate line.

1.6 Planted start-up fault that gave no figure
   A fault that left the start-up pull-up open kept the reference dead at
   slow, so ref_startup printed no figure. A run without a figure is a crash
   to signoff, not a caught fault. Fix: the planted fault leaves the drain
   of the start-up sense device open instead, so the start-up never lets go
   and von rises to 1.26 to 1.31 V.

2. Test sequencer and co-simulation
===================================

2.1 Double advance of the stepper
   The walk went A4, A16, A64. The input adc_bridge had two thresholds, and
   a level between them reached Icarus as x, so 0, x, 1 counted as two rising
   edges of tclk. Fix: one threshold at VDD/2.

2.2 Sequencer dead after a second analysis
   d_cosim starts Icarus again at every analysis, and Icarus cannot start
   twice in one ngspice process. The instance then has no ports, holds its
   outputs low, and once hung. Fix: the sequencer sits under
   ``.if (cosim == 1)``, is left out of the trim operating points, and is
   brought in by alterparam and reset for the single transient.

2.3 Trim search at the corner temperature
   ``reset`` reloads the deck's temperature, so an ``option temp = 27``
   given before the search loop was lost, and at the slow corner every
   search point ran at -20 C. Fix: the temperature is set after each reset.

2.4 Co-simulation file not found
   ngspice lowers the case of ``sim_args`` paths, and a path with capitals
   was not found, after which ngspice hung. Fix: the build path of the
   sequencer is kept in lower case.
