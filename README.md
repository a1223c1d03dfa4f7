<!-- =========================================================================
     README.md  --  argbiasdac, programmable bias-current DAC
     ========================================================================= -->

# argbiasdac

argbiasdac is a 7-bit programmable bias-current source for the receiver of a
duty-cycled sensor-network radio, on IHP SG13G2 with sg13_lv MOS and rhigh
resistors. It sinks 50 nA per LSB, 6.35 uA at full scale, into each of two
output pins (IOUTA, IOUTB) that receiver blocks bias from between 0.3 and
0.9 V. A trimmed beta-multiplier reference sets the scale, a cascoded
binary-weighted array of PMOS unit sources in moderate inversion makes the
code's current, and an NMOS output mirror with a regulated input copies it
1:1 into both branches. In test mode a transmission-gate mux routes either
branch to a pad, and a SystemVerilog test sequencer steps the codes and
branch selects from the tester clock.

```
            TRIM[3:0]
               |
VDD --+--[reference]--IREF_CB--[cascode_bias]--VBPC, VBNC, VSUM, IBOTA
      |   beta multiplier     |
      |   start-up, trim      +--IREF_DAC 2 uA--> master (40 units) --VBP
      |                                              |
      |    [dac_array] 127 PMOS units + cascodes <---+  VBP, VBPC
      |          | BIT0..BIT6
      |    [dac_switch] steering pairs, drivers <--- CODE[6:0]
      |          | SUM                       | DUMP --> pin DUMP
      |    [output_mirror] regulated input, 1:1, cascoded <--- VBNC, VSUM
      |          | BRA          | BRB
      |    [test_mux] transmission gates <--- TEST, SEL
      |          |         |         |
      |       IOUTA      IOUTB      PAD
      |
 TCLK, TRST_N, TEST, WALK, CODE_IN[6:0] --> [test_sequencer] (SystemVerilog)
                                             --> CODE[6:0], SEL, DONE
```

## Results

The table gives every row of the specification and the project's own rows
with the worst figure over the corners that the row names: tt (1.20 V,
27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C,
passives bcs). Every figure comes from the CI run on a clean clone of
2026-12-21 (`.ci/run`, 1417 s on 8 cores, SIGNOFF OPEN for argbiasdac and
SIGNOFF PASS for dac_array). In every whole-circuit testbench the unit
array is the netlist extracted from its layout (capacitance) and the other
blocks are simulated from their schematics; the array row comes from
`signoff run signoff/dac_array.toml`, on the extracted array alone.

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
| Settling after a 10 us supply ramp, codes 1 and 127 | at most 5 us | 3.69 us | slow | extracted array |
| Supply current at code zero | at most 6 uA | 4.90 uA | tt | extracted array |
| Pad against branch, full scale, -20 to 85 C | at most 2% | 0.0003% | fast, 85 C | extracted array |
| Phase margin of the mirror loop, codes 1 and 127 | at least 45 deg | 51.4 deg | tt | extracted array |
| Whole circuit, full scale at the pad | 6.03 to 6.67 uA | 6.296 uA | tt | extracted array |
| Whole circuit, codes more than 1 LSB off | 0 | 0 | every corner | extracted array |
| Model against the extracted array | at most 2% | not built | | |
| Sequencer bench, reset test, flow | 0 failures, no slack | not built | | |
| Array: DNL of the seven bit currents (dac_array) | at most 0.7 LSB | 0.583 LSB | slow sample 10 | extracted array |
| Steps from code 0 to 3 (own row low_codes) | at most 0.3 LSB | 0.172 LSB | fast | extracted array |
| Code-step settling to 0.1 LSB (own row code_step) | at most 5 us | 4.95 us | slow | extracted array |
| Worst state of the walk (own row main_states) | at most 0.5 LSB | 0.342 LSB | fast | extracted array |
| Swing at fast and 1.08 V (own row swing_fast_low_supply) | at most 2% | 1.13% | fast | extracted array |

INL misses by 0.005 LSB on one branch of one of the 60 runs (the rest lie
within 0.97 LSB); the cause and three attempts are in `doc/failures.rst`,
and the row is listed in `signoff/pending`. On two further mismatch draws
(`make linearity-draws`, seeds 3 and 5, at slow and fast) all 80 runs
finished, with DNL up to 0.37 LSB and INL up to 0.98 LSB. The crossing
corners (`make crossings`) miss the phase margin and the code step at ss
with bcs passives; see `doc/design_notes.rst`, section 7. DRC, LVS and
extraction of the drawn array pass, and every planted fault is caught.

The CPU time of each testbench in that CI run, one thread a run, taken as
each run's time from its log:

| Testbench | Runs | CPU time | Per run |
|---|---|---|---|
| linearity | 63 | 99.9 min | 95 s (110 s at most) |
| codestep | 3 | 9.9 min | 197 s |
| top | 3 | 8.9 min | 177 s |
| testmode | 9 | 8.9 min | 59 s |
| startup | 3 | 6.0 min | 120 s |
| supply | 3 | 3.1 min | 62 s |
| ref | 3 | 3.1 min | 61 s |
| stability | 3 | 3.0 min | 60 s |
| swing | 2 | 2.0 min | 59 s |
| ref_startup | 3 | 1.7 min | 33 s |
| iq | 1 | 0.8 min | 47 s |
| array (dac_array) | 60 | 17.1 min | 17 s |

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
| `make plots` | `doc/dac_array_layout.png` from that GDS |
| `make crossings` | every block's shortest bench at the crossing corners of `crossings/crossings.toml`, with the table in `build/crossings/table.md` |
| `make linearity-full` | the linearity sweep with every code held 10 us, at every corner and sample |
| `make linearity-draws` | the linearity sweep on two mismatch draws that CI does not use (`DRAW_SEEDS`), at slow and fast |

## Tools

The project needs signoff, the sign-off command installed on this machine
(`signoff help`). It judges every row, and only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that failed is on the pending
list. signoff runs the kit's KLayout DRC, and Magic and netgen for the
array's extraction and LVS. The builds use xschem, ngspice 45 with the kit's
OSDI models, Icarus Verilog for ngspice's d_cosim, KLayout's Python module
(`$PYTHON_EXE`) for the layout and its picture, tclsh with tcltest and GNU
make, with the IHP SG13G2 kit under `$PDK_ROOT`.

## Contents

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `layout/` | the unit array's layout script and its plot script |
| `spice/` | the hand-written top level and its estimated wire loads |
| `rtl/` | the test sequencer |
| `bench/` | ngspice testbenches and their shared harness |
| `meas/` | measurement scripts that benches run after ngspice |
| `tests/` | tests of those scripts, their cases and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `doc/` | design notes, design review and design failures |
