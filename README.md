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
commit 439df32 on 2026-12-21 (`.ci/run`, 1384 s on 8 cores, SIGNOFF OPEN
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
| Reference current, default trim code, 27 C | 0.7 to 1.3 uA | 1.259 uA | fast | schematic |
| Reference current, best trim code, 27 C | 0.95 to 1.05 uA | 0.979 uA | slow | schematic |
| Reference start-up on a 1 ms ramp (von) | at most 1.08 V | 0.718 V | fast | schematic |
| DNL, 20 mismatch samples, both branches | at most 0.7 LSB | 0.533 LSB | slow sample 10 | extracted array |
| INL, 20 mismatch samples, both branches | at most 1 LSB | **1.005 LSB, missed** | slow sample 1, branch B | extracted array |
| DNL, stretch | at most 0.5 LSB | 0.533 LSB (stretch, missed) | slow sample 10 | extracted array |
| Full-scale change, output 0.3 to 0.9 V | at most 2% | 0.64% | slow | extracted array |
| Full-scale change, supply 1.08 to 1.32 V | at most 2% | 0.72% | slow | extracted array |
| Settling after a 10 us supply ramp, codes 1 and 127 | at most 5 us | 3.71 us | slow | extracted array |
| Supply current at code zero | at most 6 uA | 4.90 uA | tt | extracted array |
| Pad against branch, full scale, -20 to 85 C | at most 2% | 0.0002% | fast, 85 C | extracted array |
| Phase margin of the mirror loop, codes 1 and 127 | at least 45 deg | 51.4 deg | tt | extracted array |
| Model against the whole circuit, full scale | at most 2% | 0.036% | slow | model, extracted array |
| Whole circuit, full scale at the pad | 6.03 to 6.67 uA | 6.296 uA | tt | extracted array |
| Whole circuit, codes more than 1 LSB off | 0 | 0 | every corner | extracted array |
| Sequencer bench around the model, failed checks | 0 | 0 of 2537 | once | RTL and model |
| Sequencer reset test, unknown output bits | 0 | 0 of 54 | once | RTL (Icarus) |
| Sequencer flow, route violations | 0 | 0 | once | stock flow |
| Sequencer flow, setup slack, slow and fast | at least 0 ns | 58.90 ns | slow | stock flow, 5% derate |
| Sequencer flow, hold slack, slow and fast | at least 0 ns | 0.126 ns | fast | stock flow, 5% derate |
| Array: DNL of the seven bit currents (dac_array) | at most 0.7 LSB | 0.583 LSB | slow sample 10 | extracted array |
| Steps from code 0 to 3 (own row low_codes) | at most 0.3 LSB | 0.172 LSB | fast | extracted array |
| Code-step settling to 0.1 LSB (own row code_step) | at most 5 us | 4.953 us | slow | extracted array |
| Worst state of the walk (own row main_states) | at most 0.5 LSB | 0.343 LSB | fast | extracted array |
| Swing at fast and 1.08 V (own row swing_fast_low_supply) | at most 2% | 1.13% | fast | extracted array |
| Branch gain against 1:1 (own row branch_gain) | at most 2% | 0.62% | fast | output mirror block run |

INL misses by 0.005 LSB on one branch of one of the 60 runs (the rest lie
within 0.97 LSB); the cause and three attempts are in `doc/failures.rst`,
and the row is listed in `signoff/pending`. On two further mismatch draws
(`make linearity-draws`, seeds 3 and 5, at slow and fast) all 80 runs
finished, with DNL up to 0.37 LSB and INL up to 0.98 LSB (run before this
landing's step limits). The crossing corners (`make crossings`) miss the
phase margin and the code step at ss with bcs passives; see
`doc/design_notes.rst`, section 7. The whole circuit's walk at the rated
10 MHz tester clock is a listed miss (`make records-top-10mhz`). DRC, LVS
and extraction of the drawn array pass, and every planted fault is caught:
the start-up fault through ref_startup, the mirror fault through
branch_gain (49.8% to 49.9% at the three corners), the sequencer that
skips code 127 through logic_bench (274 failed checks) and the layout
fault through LVS. The datasheet, `doc/datasheet.rst`, carries the records
made outside CI and the typical curves.

The run time of each testbench in that CI run, with eight runs at once and
one thread a run, taken from the times of each run's files:

| Testbench | Runs | Run time | Per run |
|---|---|---|---|
| linearity | 63 | 110.8 min | 106 s (135 s at most) |
| testmode | 9 | 9.2 min | 62 s |
| top | 3 | 8.6 min | 171 s |
| codestep | 3 | 6.8 min | 135 s |
| ref | 3 | 3.0 min | 60 s |
| stability | 3 | 2.9 min | 58 s |
| model | 3 | 2.8 min | 55 s |
| ref_startup | 3 | 2.5 min | 51 s |
| flow | 1 | 2.5 min | 151 s (two threads) |
| startup | 3 | 2.5 min | 50 s |
| supply | 3 | 2.0 min | 40 s |
| swing | 2 | 1.1 min | 34 s |
| iq | 1 | 0.6 min | 36 s |
| logic | 1 | 0.1 min | 6 s |

The array's configuration runs beside the whole circuit's at the lowest
priority (`.ci/run`), so its 60 array runs take the cores that the whole
circuit leaves idle and their times say little; alone they took 17 s each
(CI run of 2026-12-21 before this landing).

The open items, each with its reason, are in `signoff/pending`. The design's
inversion coefficients and trades are in `doc/design_notes.rst`, the review
of the plan and of the first cut in `doc/design_review.rst`, and the
failures met on the way in `doc/failures.rst`.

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
