..
   ============================================================================
   datasheet.rst  --  argbiasdac bias-current DAC datasheet
   ============================================================================

######################################################
argbiasdac, 7-bit bias-current DAC for IHP SG13G2
######################################################

1. Description
==============

argbiasdac is a 7-bit programmable bias-current source for the receiver and
the transmitter of a duty-cycled sensor-network radio. It sinks 50 nA per
LSB, 6.35 uA at full scale, into each of three output pins: IOUTA and IOUTB
for receiver blocks and IOUTC for the transmitter, each biased from between
0.3 and 0.9 V. It is built on IHP SG13G2 with sg13_lv MOS devices and rhigh
resistors.

A beta-multiplier reference with a 4-bit trim sets 1 uA at 27 C and feeds
2 uA into a PMOS master of 40 unit sources. The master biases a cascoded,
binary-weighted array of 127 unit sources (50 nA each) in moderate inversion,
drawn in common centroid with a ring of dummies. Steering switches send each
bit group either to SUM or to the DUMP pin. An NMOS output mirror, whose
input is held at VSUM by a small OTA, copies the SUM current 1:1 into three
cascoded sink branches. Each mirror stack has 63 um2 of gate and carries a
pedestal of 3.2 LSB, which a matched source returns at each branch, so every
pin carries the code's current alone. The enable pin EN powers the IP down
between the radio's packets and restarts it on its rising edge (section 7).
In test mode a transmission-gate mux routes one branch to the PAD pin, and a
test sequencer steps the codes and the branch select from the tester clock.

::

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
    TCLK, TRST_N, TEST, WALK, CODE_IN[6:0] --> [test_sequencer]
                                                --> CODE[6:0], SEL[1:0], DONE

2. Pins
=======

The pins of the IP are listed in the following table. Digital inputs are
CMOS levels on VDD. CODE[6:0] and SEL[1:0] run between the sequencer and the
analog core and are not pins of the IP.

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - Pin
     - Direction
     - Function
     - Levels
   * - VDD
     - supply
     - supply of the analog core and the sequencer
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
     - 0 V
   * - EN
     - input
     - enable, high for operation and low for power-down (section 7)
     - VSS or VDD
   * - TRIM[3:0]
     - input
     - reference trim code (1000 untrimmed), a higher code giving a higher current
     - VSS or VDD, static
   * - CODE_IN[6:0]
     - input
     - output code in normal operation (TEST low)
     - VSS or VDD
   * - TEST
     - input
     - test mode: the sequencer steps the code and routes the selected branch to PAD
     - VSS or VDD
   * - WALK
     - input
     - in test mode, walk of 9 codes per branch (high) or every code (low)
     - VSS or VDD
   * - TCLK
     - input
     - tester clock, whose rising edges advance the state in test mode
     - VSS or VDD, at most 10 MHz for the logic, at most 100 kHz while the pad is read
   * - TRST_N
     - input
     - sequencer reset, asserted low, asynchronous assertion, synchronous release
     - VSS or VDD
   * - DONE
     - output
     - set after the last state of a test-mode sweep
     - VSS or VDD
   * - IOUTA, IOUTB
     - output (sink)
     - output current of branch A and branch B, code x 50 nA, for the receiver
     - 0.3 to 0.9 V
   * - IOUTC
     - output (sink)
     - output current of branch C, code x 50 nA, for the transmitter
     - 0.3 to 0.9 V
   * - PAD
     - output (sink)
     - selected branch's current in test mode, to the tester's bond pad
     - 0.6 V tester load
   * - DUMP
     - output (sink)
     - unit currents of the bits that are off, tied to VSS by the integrator
     - VSS

3. Operating conditions
=======================

The IP is specified over the conditions in the following table. Every
testbench loads the outputs as given here.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
     -
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     - trim code chosen at 27 C
   * - IOUTA, IOUTB, IOUTC voltage
     - 0.3 V
     - 0.6 V
     - 0.9 V
     -
   * - Receiver load
     -
     - 0.6 V behind 1 kohm
     -
     - on each output pin
   * - Tester load
     -
     - 0.6 V behind 1 kohm
     -
     - on PAD, with the kit's bond pad, ESD diodes and 0.5 pF
   * - DUMP
     -
     - 0 V
     -
     - tied to VSS

The results are given at three corners of process, supply, temperature and
passives (rhigh, MIM capacitors and bipolar models together), as listed in
the following table.

====== ======= ====== =========== ========
Corner Process Supply Temperature Passives
====== ======= ====== =========== ========
tt     tt      1.20 V 27 C        typical
slow   ss      1.08 V -20 C       wcs
fast   ff      1.32 V 85 C        bcs
====== ======= ====== =========== ========

3.1 Absolute ratings
--------------------

While VDD is off, a pin that is held above VSS drives current into the
unpowered supply through the PMOS of its mux gate and the drain junctions
of its branch's pedestal source, and PAD also through its ESD diode to
VDD. The pins are rated for the receivers' 0.6 V bias while VDD is off, as
the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Rating
     - Current at the rating
   * - IOUTA, IOUTB or IOUTC while VDD is at 0 V
     - at most 0.6 V
     - 9.36 uA a pin at tt, 18.3 uA at fast
   * - PAD while VDD is at 0 V
     - at most 0.6 V
     - 8.36 uA at tt, 16.9 uA at fast

The currents come from the record of the pins with the supply off
(``make records-pins-off``, pins_off testbench, records e06ea38,
extracted array and the other blocks from their schematics). VDD is held at 0 V, the four pins are held
together at each level through 1 mohm, and each current is read at the
operating point, so the gates that float with the supply off sit at their
steady state. The following table gives the current into the worst output
pin and into PAD, in uA.

====== ====== ====== ====== ====== ======
Corner Pin    0.3 V  0.6 V  0.9 V  1.32 V
====== ====== ====== ====== ====== ======
tt     output 0.160  9.36   960    31800
tt     PAD    0.334  8.36   3101   125600
fast   output 1.10   18.3   5256   30300
fast   PAD    1.24   16.9   12810  124700
====== ====== ====== ====== ====== ======

At 0.9 V and above the junctions are forward biased and the current is
limited only by the source that holds the pin, so a receiver must not bias
a pin above 0.6 V before VDD is up. The three output pins carry the same
current to four digits, and VDD takes the sum of all four pins.

4. Results
==========

The following table gives every row of the specification and the project's
own rows with the worst figure over the corners that the row names. Every
figure comes from the CI run on a clean clone of commit 2425237 on
2026-12-22 (``.ci/run``, 1236 s on 8 cores, SIGNOFF OPEN for argbiasdac and
SIGNOFF PASS for dac_array), named CI 2425237 in the table. In the
whole-circuit testbenches the unit array is the netlist extracted from its
layout (capacitance only) and the other blocks are simulated from their
schematics with estimated wire loads. The model row compares the Verilog-A
model, fitted at each corner from block runs of the extracted array and the
output mirror, with the whole circuit. The sequencer rows run once, with no
analog corner, and the flow times its own slow and fast libraries.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 14 12 14

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Reference current, default trim code, 27 C
     - 0.7 to 1.3 uA
     - 1.258 uA
     - fast
     - schematic
     - CI 2425237
   * - Reference current, best trim code, 27 C
     - 0.95 to 1.05 uA
     - 0.979 uA
     - slow
     - schematic
     - CI 2425237
   * - Reference start-up on a 1 ms supply ramp (von)
     - at most 1.08 V
     - 0.718 V
     - fast
     - schematic
     - CI 2425237
   * - DNL, 20 mismatch samples, three branches
     - at most 0.7 LSB
     - 0.505 LSB
     - slow, sample 6
     - extracted array
     - CI 2425237
   * - INL, 20 mismatch samples, three branches
     - at most 1 LSB
     - 0.598 LSB
     - slow, sample 6
     - extracted array
     - CI 2425237
   * - DNL, stretch
     - at most 0.5 LSB
     - 0.505 LSB, missed (stretch)
     - slow, sample 6
     - extracted array
     - CI 2425237
   * - Full-scale change, output 0.3 to 0.9 V
     - at most 2 %
     - 0.91 %
     - slow
     - extracted array
     - CI 2425237
   * - Full-scale change, supply 1.08 to 1.32 V
     - at most 2 %
     - 0.70 %
     - slow
     - extracted array
     - CI 2425237
   * - Settling after a 10 us supply ramp, codes 1 and 127
     - at most 5 us
     - 4.23 us
     - slow
     - extracted array
     - CI 2425237
   * - Supply current at code zero
     - at most 6 uA
     - 5.46 uA
     - tt
     - extracted array
     - CI 2425237
   * - Pad against branch, full scale, -20 to 85 C
     - at most 2 %
     - 0.044 %
     - slow, 85 C
     - extracted array
     - CI 2425237
   * - Phase margin of the mirror loop, codes 1 and 127
     - at least 45 deg
     - 62.5 deg
     - tt
     - extracted array
     - CI 2425237
   * - Model against the whole circuit, full scale
     - at most 2 %
     - 0.013 %
     - fast
     - model, extracted array
     - CI 2425237
   * - Whole circuit, full scale at the pad
     - 6.03 to 6.67 uA
     - 6.303 uA
     - tt
     - extracted array
     - CI 2425237
   * - Whole circuit, codes more than 1 LSB off
     - 0
     - 0
     - tt
     - extracted array
     - CI 2425237
   * - Sequencer bench around the model, failed checks
     - 0
     - 0 of 4648
     - once
     - RTL and model
     - CI 2425237
   * - Sequencer reset test, unknown output bits
     - 0
     - 0 of 60
     - once
     - RTL
     - CI 2425237
   * - Sequencer flow, route violations
     - 0
     - 0
     - once
     - stock flow
     - CI 2425237
   * - Sequencer flow, setup slack, 5 % derate
     - at least 0 ns
     - 58.86 ns
     - slow library
     - stock flow
     - CI 2425237
   * - Sequencer flow, hold slack, 5 % derate
     - at least 0 ns
     - 0.127 ns
     - fast library
     - stock flow
     - CI 2425237
   * - Array alone: DNL of the seven bit currents
     - at most 0.7 LSB
     - 0.468 LSB
     - slow, sample 6
     - extracted array
     - CI 2425237
   * - Steps from code 0 to 3 (own row)
     - at most 0.3 LSB
     - 0.099 LSB
     - fast, sample 7
     - extracted array
     - CI 2425237
   * - Code-step settling to 0.1 LSB (own row)
     - at most 5 us
     - 4.963 us
     - slow
     - extracted array
     - CI 2425237
   * - Branch match of A, B and C (own row)
     - at most 12 %
     - 7.59 %
     - slow, sample 17
     - extracted array
     - CI 2425237
   * - Worst state of the walk (own row)
     - at most 0.5 LSB
     - 0.321 LSB
     - fast
     - extracted array
     - CI 2425237
   * - Stack margin, IOUTA at 0.3 V (own row)
     - at least 30 mV
     - 32.3 mV
     - slow
     - extracted array
     - CI 2425237
   * - Swing at fast and 1.08 V (own row)
     - at most 2 %
     - 1.39 %
     - fast
     - extracted array
     - CI 2425237
   * - Branch gain against 1:1 (own row)
     - at most 2 %
     - 0.73 %
     - fast
     - output mirror block run
     - CI 2425237
   * - Supply current with EN low (own row)
     - at most 50 nA
     - 20.6 nA
     - tt
     - extracted array
     - CI 2425237
   * - Output current with EN low (own row)
     - at most 1 nA
     - 0.456 nA
     - tt
     - extracted array
     - CI 2425237
   * - Wake-up to 10 % (own row)
     - at most 5 us
     - 7.49 us, missed
     - slow, code 1
     - extracted array
     - CI 2425237
   * - Peak over final on wake-up (own row)
     - at most 1.5
     - 23.5, missed
     - slow, code 1
     - extracted array
     - CI 2425237

Every row of the specification is met, and the stretch DNL misses by
0.005 LSB on one of the 60 runs. The wake-up rows miss and stand on the
project's pending list with their three recorded attempts (section 7).
Every planted fault that can be judged was caught in the same run: the
start-up fault through the reference start-up row, the output mirror's
input stack at twice its size through the branch-gain row (50.7 % to
51.0 % at the three corners), the test mux
that decodes C's test gate from B's select through the test-mode row, a
sequencer that skips code 127 through the sequencer bench (819 failed
checks) and a unit of
bit 5 wired to bit 4 through LVS. The fault that holds the start-up off
after EN rises is listed as pending, because wake_up misses without it.

4.1 Output accuracy
-------------------

The offset is the current that a pin sinks at code 0. The gain error is
the span from code 0 to code 127 against the nominal 6.35 uA, after the
tester's trim on IOUTA at 27 C (section 5), so at slow and fast it carries
the reference's drift from 27 C (section 9.1). The branch match is the
largest full-scale difference between two of IOUTA, IOUTB and IOUTC, over
the mean of the two. The following table gives each figure over the 20
samples of the sign-off draw at every corner, the offset and the gain error
over the three pins together (linearity bench in CI 2425237, schematic
blocks and the extracted array, table made by ``tclsh meas/accuracy.tcl
RUN`` on that run's folder).

====== ===================== ======= ======== ======== ========
Corner Figure                Samples     Mean    Sigma    Worst
====== ===================== ======= ======== ======== ========
tt     Offset at code 0 (nA)      20    8.654   10.853   31.096
tt     Gain error (%)             20   -0.400    2.340   -6.987
tt     Branch match (%)           20    2.903    1.440    6.083
slow   Offset at code 0 (nA)      20    3.920    9.580   25.293
slow   Gain error (%)             20  -27.718    2.534  -34.906
slow   Branch match (%)           20    3.642    1.793    7.591
fast   Offset at code 0 (nA)      20   23.646   15.949   53.501
fast   Gain error (%)             20   52.687    3.251   58.313
fast   Branch match (%)           20    2.314    1.162    4.835
====== ===================== ======= ======== ======== ========

The project's row branch_match holds the worst branch match of every
sample at 12% (design notes, section 3.5.1). Before the stacks were
drawn as five instances a segment, the same draw gave branch match up to
10.3% at slow, with a sigma of 4.0% between two branches.

5. Trim procedure
=================

The reference is trimmed once, at 27 C, by the tester. TRIM[3:0] selects
which of four segments of the reference resistor are shorted (weights 1,
2.04, 4.15 and 8.47 units for TRIM0 to TRIM3), so the 16 codes span 1.76 in
current with steps of at most 4.8 % at tt and 5.3 % at fast. The procedure
is as follows.

1. Power up at 27 C with TEST low, CODE_IN = 127 and IOUTA on its 0.6 V
   load.
2. Apply trim codes 0 to 15 in turn, hold each 10 us, and read IOUTA at the
   end of each window.
3. Keep the code whose full scale lies nearest 6.35 uA, and apply it on
   TRIM[3:0] from then on.

The ref testbench makes the same search on the reference current itself,
keeping the code nearest 1 uA. In CI 439df32 (ref bench, schematic) the untrimmed code 1000 gave 0.76 to 1.26 uA over the corners,
and the best code lay between 1 and 14, never at an end. The following
table gives the code that it chose at each corner and the reference
current at that code.

====== ========= =================
Corner Trim code Reference current
====== ========= =================
slow   14        0.979 uA
tt     9         0.989 uA
fast   1         0.988 uA
====== ========= =================

The trimmed current then follows temperature (section 9.1), as a
constant-gm bias is meant to.

6. Test mode and sequencer timing
=================================

With TEST low the code follows CODE_IN, SEL is 00, every branch drives its
own pin and the sequencer's stepper is held in its first state. With TEST
high every rising edge of TCLK advances one state, the selected branch is
routed to PAD and the other branches stay on their own pins. The select is
decoded as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - SEL[1:0]
     - Branch on PAD in test mode
   * - 00
     - A
   * - 01
     - B
   * - 10
     - C
   * - 11
     - none, so that a tester reads the pad's own leakage

With WALK high the states are codes 0, 1, 2, 4, 8, 16, 32, 64 and 127 on
branch A, then the same on B and on C (27 states). With WALK low they are
codes 0 to 127 on A, then on B and on C (384 states). After the last state
DONE is set and the state holds until TEST falls or TRST_N is asserted.

TRST_N clears the stepper at once when it is asserted, but its release
passes a two-flop synchroniser on TCLK. The first two rising edges of TCLK
after TRST_N rises are therefore consumed, and the third is the first that
advances the stepper. TEST low also clears the stepper at every rising
edge, so TEST must stay low across at least one rising edge before it rises
for a fresh sweep. A change of WALK in mid-sweep shows full scale for any
step above 8, so the code stays defined.

The timing that a tester must keep is given in the following table. The
logic itself is timed at 10 MHz, but the analog output needs microseconds
to follow a code step, so a tester that reads the pad holds each state for
at least 10 us and clocks TCLK at 100 kHz or less.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Parameter
     - Value
     - Note
   * - TCLK frequency for the logic
     - at most 10 MHz
     - sequencer timed at a 100 ns clock by the flow (section 4)
   * - TCLK period for a pad reading
     - at least 10 us (100 kHz)
     - code-step settling is 4.953 us to 0.1 LSB at slow
   * - Pad reading in each state
     - at the end of the state, before the next rising edge
     - the testbench reads 0.1 us before the edge
   * - First advance after TRST_N rises
     - third rising edge of TCLK
     - two edges pass the reset synchroniser
   * - TEST rise
     - after the second rising edge, before the third
     - the testbench raises TEST 0.1 us after the following falling edge
   * - TEST low before a fresh sweep
     - across at least one rising edge
     - clears the stepper
   * - Rising edges from TRST_N to DONE, WALK high
     - 29
     - 2 consumed, 27 states
   * - Rising edges from TRST_N to DONE, WALK low
     - 386
     - 2 consumed, 384 states
   * - Walk at 80 kHz, WALK high
     - 18 states of 12.5 us
     - top testbench, every state within 0.343 LSB (CI 439df32)

At the rated 10 MHz, 100 ns a state, the output cannot follow the walk. The
recorded miss is in section 9.3.

7. Power-down and wake-up
=========================

With EN high the IP runs as the sections above describe. With EN low it is
powered down, and each bias line is held on the side from which it settles
at power-up: VBP, IREF_CB, IBOTA and the reference's PMOS gates VPG and VPC
at VDD, and VGN, VNC, the start-up node SU, VBNC, VSUM, VBPC, the mirror
gate and SUM at VSS. Series PMOS devices cut the start-up's sense path and
the VBPC replica, so that no clamp fights a conducting device, and the
output stacks carry no current. EN drives only gates, since each block
that it controls has its own inverter.

When EN rises, the reference restarts through its start-up circuit at every
edge. MSU1 and MSUE pull SU up while the core is off, and MSU3 and MSU4 then
pull VPG and VPC down until the core runs and MSU2 pulls SU back. Every
line then settles from its clamp as at power-up.

The power-down and wake-up are held to the project's own rows in the
following table, at codes 1 and 127 on IOUTA, IOUTB and IOUTC.

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Parameter
     - Limit
     - Corners
   * - Supply current with EN low (sleep_iq)
     - at most 50 nA
     - tt, printed at slow and fast
   * - Current into or out of an output with EN low (sleep_out)
     - at most 1 nA
     - tt, printed at slow and fast
   * - EN rising to every output within 10 % of its final value (wake_up)
     - at most 5 us
     - tt, slow and fast
   * - Largest output while EN is high over its final value (wake_peak)
     - at most 1.5
     - tt, slow and fast

The wake testbench powers the circuit up with EN low, reads the supply
current over the 5 us before EN first rises, 20 us after the supply ramp,
and then wakes it five times: once for 30 us, whose last 5 us give each
output's final value, three times for 10 us after 90 us off, as a radio
duty-cycles its receiver, and once after 500 us asleep, by when every
clamped line lies on its rail. Each wake-up is timed from EN crossing half
the supply to the last exit from the 10 % band, and one still outside the
band when EN falls counts as never settled, with the time that EN was high.
The outputs with EN low are judged on the flat supply, from 1 us after the
ramp. While the supply ramps at 0.12 V/us the pins' junction capacitance to
VDD carries about 8.5 nA out of each pin at tt, and until VDD passes the
receivers' 0.6 V the junctions conduct into the unpowered supply (section
3.1). A branch whose final value lies under code x 2 uA / 127 is dead, and
the testbench then prints only the wake-up time, so that a dead circuit
fails.

The following table gives the figures of the wake testbench at each corner
(CI 2425237, named in section 4, extracted array and the other blocks from
their schematics). The worst wake-up is the
worst over both codes, the three branches and the five wake-ups, and the
turn-off time runs from EN falling until every output stays within 1 nA of
its level asleep.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 16 16 20

   * - Corner
     - Supply, EN low
     - Output, EN low
     - Wake-up
     - Peak over final
     - Turn-off
   * - tt
     - 20.6 nA
     - 0.456 nA
     - 6.65 us
     - 4.38
     - 6.68 us
   * - slow
     - 3.06 nA
     - 0.006 nA
     - 7.49 us
     - 23.5
     - 7.34 us
   * - fast
     - 314 nA
     - 26.6 nA
     - 3.48 us
     - 2.91
     - 0.88 us

In that run the circuit meets sleep_iq and sleep_out at tt, misses wake_up
at tt and slow and misses wake_peak at every corner. The worst wake-up is
at code 1. There each output first sources up to 2.9 times its final
current at tt and 3.3 times at slow, while the branch's pedestal source is
up before the mirror, and then overshoots to 4.1 to 4.4 times its final
value at tt and 22 to 24 times at slow before the mirror's loop takes
over. At fast the largest peak is code 127's, 2.9 times. At fast every
output sinks 26.6 nA with EN low, the leakage of its cut stack, and the
supply carries 314 nA. The duty-cycle wake-ups and the cold start differ by
at most 0.17 us, so the 90 us off already leaves the circuit as cold as a
long sleep does.

The wake-up of codes 1 and 127 at tt comes from the same testbench
(``make records-wakeup``), each code scaled to its final value. The curve
is drawn by ``make plots`` from records e06ea38 (section 9).

.. image:: wakeup.png
   :width: 640

8. Inversion coefficients
=========================

The unit match, the 0.3 V compliance of the output branches at the slow
corner and the start-up time bound every inversion coefficient (IC). The
unit source runs at IC 3 with WL = 6.2 um2 (W 0.72 um), which gives a unit
sigma of 1.6 % at -20 C with the kit's threshold, current-factor and width
terms, and so a sigma near 0.18 LSB on the 63 to 64 step. A lower IC would
raise gm/I and with it the threshold term, and a larger unit would load VBP
and slow the start-up. The cascodes stay under 1 um2 so that VBPC stays
light. The output stack gets the low ICs, since it must stay saturated at
0.3 V when slow and cold. The following table gives the main devices at
the typical corner and the corners that bound them (first-cut schematic
operating points).

======================== ============ ======= ======= ======= ================================
Device                   W / L (um)   IC slow IC tt   IC fast Bound that sets it
======================== ============ ======= ======= ======= ================================
Unit source              0.72 / 8.6   2.8     2.9     3.4     match
Unit cascode             1.0 / 0.8    0.19    0.20    0.23    start-up, light VBPC
Steering switch (unit)   1.0 / 1.2    0.28    0.29    0.34    cascode headroom
Mirror source            25 / 7x0.18  0.36    0.44    0.62    compliance, leakage at fast
Mirror cascode           54 / 0.5     0.07    0.08    0.11    compliance at 0.3 V when slow
Reference 1x device      9 / 4, m 4   0.13    0.15    0.21    weak inversion for UT ln 8
======================== ============ ======= ======= ======= ================================

The mirror source is a stack of seven short segments, because a single
long device leaks more than code 1 at ff and 85 C with its gate at VSS. At
slow and full scale the mirror source keeps 21 mV and its cascode 17.5 mV
above saturation (schematic operating point), short of the 30 mV of the
headroom budget, and the full scale moves 0.64 % over the output range
(swing bench, slow, extracted array, CI 439df32).

9. Records
==========

The records below are too long for CI. They are made by make targets from
the configuration ``records/records.toml``, which includes the project's
own, and for the model from the project's own model bench. Every figure in
this section and in section 10 comes from one run of ``make -j4 records``
with RECORD_JOBS=2 on commit e06ea38 on 2026-12-22, from 03:03 to 03:37
UTC, named records e06ea38 below, except the offset path record, which
was run again on commit 2425237 at 03:39 UTC after its deck was given the
EN pin. Its folders, logs and summary lie under build/records. In every
record the unit array is the netlist extracted from its layout
(capacitance only) and the other blocks are simulated from their
schematics; the stack pair record runs kit devices on ideal sources. Only
the transfer curve's and the stack pair's runs have mismatch. The CPU
time of each record, one thread a run and up to eight runs at once, is
given in the following table.

============== ========================== ==== ========
Record         Target                     Runs CPU time
============== ========================== ==== ========
model          make records-model         9    not kept
ref_drift      make records-ref-drift     3    294 s
testmode_open  make records-testmode-open 9    594 s
top_10mhz      make records-top-10mhz     3    472 s
noise          make records-noise         1    31 s
compliance     make records-compliance    3    164 s
transfer       make records-transfer      2    144 s
powerup        make records-powerup       1    41 s
wakeup         make records-wakeup        1    130 s
pins_off       make records-pins-off      2    10 s
clamp_leakage  make records-clamp-leakage 2    43 s
stack_pair     make records-stack-pair    240  3412 s
offset_path    make records-offset-path   3    88 s
============== ========================== ==== ========

The model target keeps no CPU time. Its nine runs took 38 to 47 s each of
wall time, from 03:03 to 03:07 UTC (from the times of each run's files).

9.1 Reference drift
-------------------

The reference current was read from -20 to 85 C at each corner's process,
supply and passives with the trim code that the ref bench's search chose at
27 C (``make records-ref-drift``, ref_drift bench, reference from its
schematic inside the whole circuit). The drift is stated as
(largest - least) / (I at 27 C x 105 K), and the following table gives it
with the current at each temperature.

====== ==== ======= ======= ======= ======= ======= ======== ====== ======
Corner Trim -20 C   0 C     27 C    50 C    85 C    Drift    -20 C  85 C
====== ==== ======= ======= ======= ======= ======= ======== ====== ======
tt     9    0.742   0.840   0.989   1.133   1.415   6486     -25.0  +43.1
slow   14   0.733   0.831   0.979   1.122   1.375   6243     -25.1  +40.4
fast   1    0.739   0.837   0.987   1.150   1.517   7502     -25.2  +53.6
====== ==== ======= ======= ======= ======= ======= ======== ====== ======

Currents are in uA, the drift in ppm/K and the last two columns in % against
27 C. The reference follows UT/R with rhigh at -2300 ppm/K, so it rises
about 0.65 %/K, and the unit currents, the full scale and the bias branches
follow it.

9.2 Test mode with the other pins open
--------------------------------------

The testmode testbench was run with the two unselected branches' pins open
instead of on their receiver loads, for each of A, B and C in turn, at each
corner and at -20, 27 and 85 C (``make records-testmode-open``,
testmode_open bench). The load resistors of those pins are raised to
1 Tohm, so each open pin falls to between 0.62 and 1.04 mV, and the off test
gates of both unselected branches see the tester's 0.6 V on PAD across
them. The following table gives the deviation of the pad current from the
selected branch's pin current in normal mode, the worst of the three
branches.

====== ========== ========== ==========
Corner -20 C      27 C       85 C
====== ========== ========== ==========
tt     0.0059 %   0.0003 %   0.080 %
slow   0.041 %    0.040 %    0.029 %
fast   0.0066 %   0.051 %    0.355 %
====== ========== ========== ==========

The three branches read within 0.01 nA of each other in every run. The
worst case is fast at 85 C, where the pad reads 34.5 nA (0.355 %) above
the branch. That lies within the specification's 2 % but above the 30 nA
budgeted for leakage into the pad, as section 4.14 of the design failures
records for this case. A tester that leaves the other pins open therefore
reads up to 0.36 % high at 85 C.

9.3 Walk at the rated 10 MHz tester clock
-----------------------------------------

The whole circuit walked with WALK high at the rated 10 MHz tester clock,
100 ns a state, at each corner (``make records-top-10mhz``, top_10mhz
bench, sequencer in d_cosim). The walk has 27 states, codes 0, 1, 2, 4, 8,
16, 32, 64 and 127 on A, then on B, then on C. The tester holds TEST low
until 20 us after the supply ramp, so that the circuit has settled at code
0, and reads the pad 5 ns before the edge that ends each state. Each state
is judged against code x FS / 127, where FS is branch C's full scale read
5 us after the last edge, once the output has settled. The following table
gives the result, which is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 14 14 14 18

   * - Corner
     - Code errors
     - Worst state
     - A at 127
     - B at 127
     - C at 127
     - Settled full scale
   * - tt
     - 24 of 27
     - 123.2 LSB
     - 0.188 uA
     - 0.582 uA
     - 0.641 uA
     - 6.302 uA
   * - slow
     - 23 of 27
     - 125.1 LSB
     - 0.070 uA
     - 0.288 uA
     - 0.382 uA
     - 4.665 uA
   * - fast
     - 24 of 27
     - 118.7 LSB
     - 0.631 uA
     - 1.380 uA
     - 1.337 uA
     - 9.705 uA

The worst state is A at code 127 at every corner. Only codes 0 and 1 of
branch A lie within 1 LSB everywhere, together with B at code 8 at tt and
slow, C at code 8 at slow and C at code 4 at fast, where the pad current
passes the expected value on its way. DONE is set after the 29th rising edge and in no earlier state
at every corner, so the sequence itself is right at 10 MHz. The output
hardly moves within 100 ns, because the mirror loop settles in
microseconds (code-step row of section 4). A pad reading therefore needs a
state of at least 10 us, as section 6 states.

9.4 Output current noise
------------------------

The output current noise was estimated with ngspice's small-signal noise
analysis at tt and full scale, with TEST low (``make records-noise``, noise
bench). The operating point comes from a saved power-up state, and the
current into IOUTA's receiver load (0.6 V behind 1 kohm) is sensed by a
current-controlled source, so the load's own noise adds almost nothing.
The estimate leaves out the switching of the logic and every transient
effect, since the analysis is linear about one operating point. The
following table gives the result.

=================================== ==================
Figure                              Estimate
=================================== ==================
Integrated, 1 Hz to 1 MHz           7.58 nA rms
Against full scale (6.303 uA)       1202 ppm
Spot noise at 1 Hz                  740 pA/sqrt(Hz)
Spot noise at 1 kHz                 25.5 pA/sqrt(Hz)
Spot noise at 100 kHz               10.2 pA/sqrt(Hz)
Spot noise at 1 MHz                 4.9 pA/sqrt(Hz)
=================================== ==================

Flicker noise dominates below about 10 kHz. The reference gives 71.9 % of
the noise power, the output mirror 15.0 %, the unit array 12.8 % and the
cascode bias 0.3 %. The kit's rhigh resistors make noise in the analysis.
Each of the 40 in the design (kit model r3_cmc) lists its body thermal,
body flicker and end-resistance sources, and together they give 2.36 nA
rms, 9.7 % of the noise power, nearly all of it from the reference's
resistor chain. No resistor noise was therefore added by hand.

9.5 Model at every corner and temperature
-----------------------------------------

The model bench was run at each process corner and at -20, 27 and 85 C
(``make records-model``, model bench). Each run fits the Verilog-A model
from block runs of the extracted array and the output mirror's schematic,
and compares its full scale with the whole circuit's. The model with that
run's own parameters then gave every code on branches A, B and C on 0.6 V
receivers. The trim code is chosen at 27 C. The following table gives the
full scale of each branch and the largest DNL and INL over the 128 codes,
each branch against its own endpoint LSB.

====== ==== ==== ====== ====== ====== ===== ===== ===== ===== ===== =====
Corner Temp Trim FS A   FS B   FS C   DNL A DNL B DNL C INL A INL B INL C
====== ==== ==== ====== ====== ====== ===== ===== ===== ===== ===== =====
tt     -20  9    4.724  4.724  4.724  0.000 0.000 0.000 0.002 0.002 0.002
tt     27   9    6.304  6.304  6.304  0.000 0.000 0.000 0.004 0.004 0.004
tt     85   9    9.034  9.034  9.034  0.000 0.000 0.000 0.006 0.006 0.006
slow   -20  14   4.665  4.665  4.665  0.000 0.000 0.000 0.002 0.002 0.002
slow   27   14   6.236  6.236  6.236  0.000 0.000 0.000 0.004 0.004 0.004
slow   85   14   8.764  8.764  8.764  0.000 0.000 0.000 0.006 0.006 0.006
fast   -20  1    4.713  4.713  4.713  0.000 0.000 0.000 0.002 0.002 0.002
fast   27   1    6.305  6.305  6.305  0.000 0.000 0.000 0.004 0.004 0.004
fast   85   1    9.705  9.705  9.705  0.000 0.000 0.000 0.007 0.007 0.007
====== ==== ==== ====== ====== ====== ===== ===== ===== ===== ===== =====

Full scale is in uA, DNL and INL in LSB. The following table gives, for the
same runs, the model's full scale against the whole circuit's and the
largest branch gain error of the output mirror's block run, both in %.

====== ==== ============================ =================
Corner Temp Model against whole circuit  Branch gain error
====== ==== ============================ =================
tt     -20  0.002                        0.33
tt     27   0.003                        0.43
tt     85   0.012                        0.56
slow   -20  0.009                        0.20
slow   27   0.010                        0.27
slow   85   0.001                        0.38
fast   -20  0.005                        0.46
fast   27   0.006                        0.59
fast   85   0.013                        0.73
====== ==== ============================ =================

The three branches of the block run have the same gain to four decimals,
so the model gives them the same currents. Its bit currents come from a
block run of the extracted array with no mismatch, so these records carry
the array's systematic errors only (layout, finite output resistance),
which stay under 0.01 LSB. The mismatch of the units and of the mirror is
judged by the DNL and INL rows on 20 samples (section 4), not by the
model. The full scale follows the reference over temperature (section
9.1).

10. Typical curves
==================

The curves below are drawn by ``make plots RUN=build/records`` (gnuplot)
from the runs of records e06ea38. None comes from the model. Each is a
whole-circuit testbench in which the unit array is extracted from its
layout and the other blocks are simulated from their schematics.

The transfer curve, DNL and INL of branches A, B and C at tt come from
mismatch sample 1 of the linearity testbench (``make records-transfer``),
each code held 5.2 us and each branch against its own endpoint LSB. In this
sample the full scales are 6.368, 6.514 and 6.493 uA on A, B and C, since
the branches carry the mirror's mismatch. The largest DNL is 0.263 LSB, at
code 96 on A and C and at code 32 on B, and the largest INL is -0.235 LSB
at code 30 on branch C.

.. image:: transfer.png
   :width: 640

The full scale on IOUTA from 0 to 1.2 V at each corner comes from the
compliance record (``make records-compliance``), with no mismatch. Over 0.3
to 0.9 V it changes by 1.10 % at tt, 0.92 % at slow and 1.41 % at fast, and
it stays within 2 % of its value at 0.6 V down to 0.20, 0.20 and 0.25 V.
Above 1.05 V at slow, beyond the output range, the current rises, to 38.9 %
above its value at 0.6 V at 1.2 V.

.. image:: compliance.png
   :width: 640

The power-up of codes 1 and 127 at tt after a 10 us supply ramp comes from
the startup testbench (``make records-powerup``), with no mismatch, each
code scaled to its final value (55.2 nA and 6.30 uA). Both stay within
10 % of their final values from 1.99 us after the ramp on. At time zero,
with VDD at 0 V, IOUTA sinks 8.77 uA from its 0.6 V load at both codes,
which is 159 times code 1's final value and lies off the plot. That current
falls to about zero by 5 us. Code 127 then overshoots to 2.8 times its final
value before the ramp ends, when the reference starts and the array's
current charges SUM and the bit lines.

.. image:: powerup.png
   :width: 640

The reference current from -20 to 85 C at each corner, at its 27 C trim
code, comes from the drift record of section 9.1 (reference from its
schematic inside the whole circuit).

.. image:: drift.png
   :width: 640
