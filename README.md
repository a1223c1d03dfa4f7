<!-- =========================================================================
     README.md  --  argbiasdac, programmable bias-current DAC
     ========================================================================= -->

# argbiasdac

argbiasdac is a 7-bit programmable bias-current source for the receiver and
transmitter of a duty-cycled sensor-network radio, on IHP SG13G2 with sg13_lv
MOS and rhigh resistors. It sinks 50 nA per LSB, 6.35 uA at full scale, into
each of three output pins, IOUTA and IOUTB for receiver blocks and IOUTC for
the transmitter, each biased from between 0.3 and 0.9 V. A trimmed
beta-multiplier reference sets the scale, a cascoded binary-weighted array of
PMOS unit sources in moderate inversion makes the code's current, and an NMOS
output mirror with a regulated input copies it 1:1 into the three branches.
Every mirror stack carries a pedestal of 3.2 LSB, returned at each branch, so
that the mirror's loop stays fast on its larger gate at every code. The
enable pin EN powers the IP down between the radio's packets: with EN low
every bias line is clamped and every branch is cut, and when EN rises the
reference restarts through its start-up circuit. In test mode a
transmission-gate mux routes one branch to a pad, and a SystemVerilog test
sequencer steps the codes and branch selects from the tester clock.

```
            TRIM[3:0]      EN --> [reference], [cascode_bias], [output_mirror]
               |                  power-down clamps, restart on EN rising
VDD --+--[reference]--IREF_CB--[cascode_bias]--VBPC, VBNC, VSUM, IBOTA
      |   beta multiplier     |
      |   start-up, trim      +--IREF_DAC 2 uA--> master (40 units) --VBP
      |                                              |
      |    [dac_array] 127 PMOS units + cascodes <---+  VBP, VBPC
      |          | BIT0..BIT6
      |    [dac_switch] steering pairs, drivers <--- CODE[6:0]
      |          | SUM                       | DUMP --> pin DUMP
      |    [output_mirror] regulated input, pedestal, SUM clamp,
      |                    three 1:1 cascoded branches <--- VBNC, VSUM
      |          | BRA          | BRB          | BRC
      |    [test_mux] transmission gates <--- TEST, SEL[1:0]
      |          |         |         |         |
      |       IOUTA      IOUTB     IOUTC      PAD
      |
 TCLK, TRST_N, TEST, WALK, CODE_IN[6:0] --> [test_sequencer] (SystemVerilog)
                                             --> CODE[6:0], SEL[1:0], DONE
```

The IP's pins are given in the following table, and the datasheet (section
2) gives their levels.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high for operation, low for power-down |
| TRIM[3:0] | input | reference trim code, 1000 untrimmed |
| CODE_IN[6:0] | input | output code with TEST low |
| TEST, WALK, TCLK, TRST_N | input | test mode, walk, tester clock and sequencer reset |
| DONE | output | set after the last state of a test-mode sweep |
| IOUTA, IOUTB | sink | receiver branches, code x 50 nA, 0.3 to 0.9 V |
| IOUTC | sink | transmitter branch, code x 50 nA, 0.3 to 0.9 V |
| PAD | sink | the selected branch in test mode, to the tester |
| DUMP | sink | the unit currents of the bits that are off, tied to VSS |

## Results

The table gives every row of the specification and the project's own rows
with the worst figure over the corners that the row names: tt (1.20 V,
27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C,
passives bcs). Every figure comes from the CI run on a clean clone of
commit 2425237 on 2026-12-22 (`.ci/run`, 1236 s on 8 cores, SIGNOFF OPEN
for argbiasdac and SIGNOFF PASS for dac_array). In every whole-circuit
testbench the unit array is the netlist extracted from its layout
(capacitance) and the other blocks are simulated from their schematics; the
array row comes from `signoff run signoff/dac_array.toml`, on the extracted
array alone. The model rows compare the Verilog-A model, fitted from block
runs of the extracted array and the schematic output mirror, with the whole
circuit; the logic rows run the sequencer's RTL around the compiled model,
and the flow rows come from the kit's stock OpenROAD flow.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Reference current, default trim code, 27 C | 0.7 to 1.3 uA | 1.258 uA | fast | schematic |
| Reference current, best trim code, 27 C | 0.95 to 1.05 uA | 0.979 uA | slow | schematic |
| Reference start-up on a 1 ms ramp (von) | at most 1.08 V | 0.718 V | fast | schematic |
| DNL, 20 mismatch samples, three branches | at most 0.7 LSB | 0.505 LSB | slow sample 6 | extracted array |
| INL, 20 mismatch samples, three branches | at most 1 LSB | 0.598 LSB | slow sample 6 | extracted array |
| DNL, stretch | at most 0.5 LSB | 0.505 LSB (stretch, missed) | slow sample 6 | extracted array |
| Full-scale change, output 0.3 to 0.9 V | at most 2% | 0.91% | slow | extracted array |
| Full-scale change, supply 1.08 to 1.32 V | at most 2% | 0.70% | slow | extracted array |
| Settling after a 10 us supply ramp, codes 1 and 127 | at most 5 us | 4.23 us | slow | extracted array |
| Supply current at code zero | at most 6 uA | 5.46 uA | tt | extracted array |
| Pad against branch, full scale, -20 to 85 C | at most 2% | 0.044% | slow, 85 C | extracted array |
| Phase margin of the mirror loop, codes 1 and 127 | at least 45 deg | 62.5 deg | tt | extracted array |
| Model against the whole circuit, full scale | at most 2% | 0.013% | fast | model, extracted array |
| Whole circuit, full scale at the pad | 6.03 to 6.67 uA | 6.303 uA | tt | extracted array |
| Whole circuit, codes more than 1 LSB off | 0 | 0 | tt | extracted array |
| Sequencer bench around the model, failed checks | 0 | 0 of 4648 | once | RTL and model |
| Sequencer reset test, unknown output bits | 0 | 0 of 60 | once | RTL (Icarus) |
| Sequencer flow, route violations | 0 | 0 | once | stock flow |
| Sequencer flow, setup slack, slow and fast | at least 0 ns | 58.86 ns | slow | stock flow, 5% derate |
| Sequencer flow, hold slack, slow and fast | at least 0 ns | 0.127 ns | fast | stock flow, 5% derate |
| Array: DNL of the seven bit currents (dac_array) | at most 0.7 LSB | 0.468 LSB | slow sample 6 | extracted array |
| Steps from code 0 to 3 (own row low_codes) | at most 0.3 LSB | 0.099 LSB | fast sample 7 | extracted array |
| Code-step settling to 0.1 LSB (own row code_step) | at most 5 us | 4.963 us | slow | extracted array |
| Branch match of A, B and C (own row branch_match) | at most 12% | 7.59% | slow sample 17 | extracted array |
| Worst state of the walk (own row main_states) | at most 0.5 LSB | 0.321 LSB | fast | extracted array |
| Stack margin, IOUTA at 0.3 V (own row stack_margin) | at least 30 mV | 32.3 mV | slow | extracted array |
| Swing at fast and 1.08 V (own row swing_fast_low_supply) | at most 2% | 1.39% | fast | extracted array |
| Branch gain against 1:1 (own row branch_gain) | at most 2% | 0.73% | fast | output mirror block run |
| Supply current with EN low (own row sleep_iq) | at most 50 nA | 20.6 nA | tt | extracted array |
| Output current with EN low (own row sleep_out) | at most 1 nA | 0.456 nA | tt | extracted array |
| Wake-up to 10% (own row wake_up) | at most 5 us | **7.49 us, missed** | slow, code 1 | extracted array |
| Peak over final on wake-up (own row wake_peak) | at most 1.5 | **23.5, missed** | slow, code 1 | extracted array |

Every row of the specification is met; the stretch DNL misses by 0.005 LSB
on one of the 60 runs. argbiasdac is SIGNOFF OPEN, not signed off: the
wake-up rows wake_up and wake_peak miss at code 1, after three recorded
attempts (`doc/failures.rst`, section 7), and the fault that holds the
start-up off after EN rises cannot be judged while wake_up misses; all
three are listed in `signoff/pending`. On two further mismatch draws
(`make linearity-draws`, seeds 3 and 5, at slow and fast, run on commit
906799a) all 80 runs finished, with DNL up to 0.434 LSB, INL up to
0.530 LSB and branch match up to 7.38%. The crossing corners (`make
crossings`, run on commit 9a3845f) meet every row; see
`doc/design_notes.rst`, section 7. The whole circuit's walk at the rated
10 MHz tester clock is a listed miss (`make records-top-10mhz`). DRC, LVS
and extraction of the drawn array pass, and every planted fault that can be
judged is caught: the start-up fault through ref_startup, the mirror fault
through branch_gain (50.7% to 51.0% at the three corners), the test mux
that decodes C's test gate from B's select through testmode, the
sequencer that skips code 127 through logic_bench (819 failed checks) and
the layout fault through LVS. The datasheet, `doc/datasheet.rst`, carries
the output accuracy, the power-down and wake-up, the records made outside
CI and the typical curves.

The run time of each testbench in that CI run, with eight runs at once and
one thread a run, taken from the times of each run's files:

| Testbench | Runs | Run time | Per run |
|---|---|---|---|
| linearity | 60 | 160.6 min | 161 s (182 s at most) |
| testmode | 9 | 20.5 min | 137 s |
| wake | 3 | 10.8 min | 217 s |
| top | 3 | 9.8 min | 197 s |
| codestep | 3 | 6.5 min | 130 s |
| startup | 3 | 5.1 min | 102 s |
| stability | 3 | 5.0 min | 100 s |
| model | 3 | 5.0 min | 100 s |
| ref | 3 | 4.9 min | 97 s |
| supply | 3 | 4.0 min | 80 s |
| ref_startup | 3 | 3.4 min | 69 s |
| swing | 2 | 2.3 min | 70 s |
| flow | 1 | 2.2 min | 135 s (two threads) |
| headroom | 1 | 1.0 min | 62 s |
| iq | 1 | 1.0 min | 59 s |
| logic | 1 | 0.1 min | 5 s |

The array's configuration runs beside the whole circuit's at the lowest
priority (`.ci/run`), so its 60 array runs take the cores that the whole
circuit leaves idle and their times say little.

The open items, each with its reason, are in `signoff/pending`. The design's
inversion coefficients and trades are in `doc/design_notes.rst`, the review
of the plan, of the first cut and of the power-down stage in
`doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

## Running

The main job is the whole circuit with the sequencer at the typical corner:

```
make main
```

It builds the netlists and the co-simulated sequencer, then runs
`signoff sim signoff/argbiasdac.toml top --corner tt`. The tests of the
project's own measurement scripts are run with:

```
make test
```

Its last line reads `N passed, N failed`. `make signoff` runs the full
sign-off of both configurations, and `.ci/run` does all of it from a clean
clone. Other targets:

| Target | What it makes |
|---|---|
| `make layout` | the drawn unit array, `build/layout/dac_array.gds`, from `layout/dac_array.py` |
| `make model` | the Verilog-A model compiled by OpenVAF, `build/model/argbiasdac_model.osdi` |
| `make flow` | the test sequencer through the kit's stock OpenROAD flow, under `build/flow` |
| `make records` | the records outside CI (model at every corner and temperature, reference drift, test mode with the other pins open, the 10 MHz walk, noise, compliance, the pins' currents while VDD is off, the clamps' currents, curves' runs, the mirror's stack pairs and its currents at code 0) under `build/records` |
| `make records-stack-pair` | two mirror source stacks of each candidate kind on ideal sources, 80 samples at each corner |
| `make plots` | `doc/dac_array_layout.png` from that GDS; with `RUN=build/records` also the datasheet's curves |
| `make crossings` | every block's shortest bench at the crossing corners of `crossings/crossings.toml`, with the table in `build/crossings/table.md` |
| `make linearity-full` | the linearity sweep with every code held 10 us, at every corner and sample |
| `make linearity-draws` | the linearity sweep on two mismatch draws that CI does not use (`DRAW_SEEDS`), at slow and fast |
| `tclsh meas/accuracy.tcl RUN` | the datasheet's accuracy table (offset, gain error, branch match) from a linearity run's folder |

## Tools

The project needs signoff, the sign-off command installed on this machine
(`signoff help`). It judges every row, and only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that failed is on the pending
list. signoff runs the kit's KLayout DRC, and Magic and netgen for the
array's extraction and LVS. The builds use xschem, ngspice 45 with the kit's
OSDI models, Icarus Verilog for ngspice's d_cosim, KLayout's Python module
(`$PYTHON_EXE`) for the layout and its picture, tclsh with tcltest and GNU
make, with the IHP SG13G2 kit under `$PDK_ROOT`. OpenVAF compiles the
Verilog-A model, and the stock OpenROAD-flow-scripts in `$FLOW_HOME` (with
OpenROAD and Yosys) place and route the sequencer. The datasheet's curves
need gnuplot (Debian's gnuplot-nox), which CI does not use.

## Contents

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `layout/` | the unit array's layout script and its plot script |
| `spice/` | the hand-written top level and its estimated wire loads |
| `rtl/` | the test sequencer |
| `model/` | the Verilog-A model of the whole circuit |
| `flow/` | the sequencer's OpenROAD flow settings, constraints and script |
| `bench/` | ngspice testbenches, their shared harness, the model and logic benches |
| `records/` | the configuration and testbenches of the records outside CI |
| `meas/` | measurement scripts that benches run after ngspice |
| `tests/` | tests of those scripts, their cases and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `doc/` | datasheet, its curves and their gnuplot script, design notes, design review and design failures |
