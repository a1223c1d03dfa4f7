* argbiasdac mirror source stacks, current match of two stacks
* =============================================================================
* stack_pair.sp  --  pair match, gate voltage and leakage of stacks
* =============================================================================
* Each candidate stack is drawn twice on one gate, both drains at 0.18 V (the
* mirror's stack drain at full scale and IOUTA at 0.6 V). The gate is swept,
* and each figure is read where the first stack carries the stack current of
* full scale with its pedestal (the second stack's current against it, the
* gate voltage), where it carries the pedestal alone (code 0), and at
* VGS = 0 (leakage). The gate capacitance of every stack is read by AC at
* one gate voltage. Every stack has W 70 um and 63 um2 of gate but the wide
* one, which has W 98 um and 88 um2. A split segment is one instance of 7 um
* per finger, so that each finger draws its own width and length, and a
* paired segment is five instances of two fingers.
*
* A servo on the gate instead of the sweep lost the operating point now and
* then: on 2 of 80 samples at slow, and at every corner once a length shift
* was added.

.param vdrain       = 0.18
.param length_shift = 0

vgate gate 0 0
btemperature temperature 0 v = temper

* -----------------------------------------------------------------------------
* Segments
* -----------------------------------------------------------------------------

.subckt segment d g s length=0.18u
xm d g s 0 sg13_lv_nmos w=70u l={length + length_shift} ng=10 m=1
.ends segment

.subckt split_segment d g s length=0.18u
xm0 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm1 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm2 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm3 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm4 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm5 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm6 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm7 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm8 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm9 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
.ends split_segment

.subckt paired_segment d g s length=0.18u
xm0 d g s 0 sg13_lv_nmos w=14u l={length + length_shift} ng=2 m=1
xm1 d g s 0 sg13_lv_nmos w=14u l={length + length_shift} ng=2 m=1
xm2 d g s 0 sg13_lv_nmos w=14u l={length + length_shift} ng=2 m=1
xm3 d g s 0 sg13_lv_nmos w=14u l={length + length_shift} ng=2 m=1
xm4 d g s 0 sg13_lv_nmos w=14u l={length + length_shift} ng=2 m=1
.ends paired_segment

.subckt wide_split_segment d g s length=0.18u
xm0 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm1 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm2 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm3 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm4 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm5 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm6 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm7 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm8 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm9 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm10 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm11 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm12 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
xm13 d g s 0 sg13_lv_nmos w=7u l={length + length_shift} ng=1 m=1
.ends wide_split_segment

* -----------------------------------------------------------------------------
* Stacks
* -----------------------------------------------------------------------------

.subckt five_018 d g
x1 d g n1 segment length=0.18u
x2 n1 g n2 segment length=0.18u
x3 n2 g n3 segment length=0.18u
x4 n3 g n4 segment length=0.18u
x5 n4 g 0 segment length=0.18u
.ends five_018

.subckt five_018_split d g
x1 d g n1 split_segment length=0.18u
x2 n1 g n2 split_segment length=0.18u
x3 n2 g n3 split_segment length=0.18u
x4 n3 g n4 split_segment length=0.18u
x5 n4 g 0 split_segment length=0.18u
.ends five_018_split

.subckt five_018_pairs d g
x1 d g n1 paired_segment length=0.18u
x2 n1 g n2 paired_segment length=0.18u
x3 n2 g n3 paired_segment length=0.18u
x4 n3 g n4 paired_segment length=0.18u
x5 n4 g 0 paired_segment length=0.18u
.ends five_018_pairs

.subckt five_018_wide d g
x1 d g n1 wide_split_segment length=0.18u
x2 n1 g n2 wide_split_segment length=0.18u
x3 n2 g n3 wide_split_segment length=0.18u
x4 n3 g n4 wide_split_segment length=0.18u
x5 n4 g 0 wide_split_segment length=0.18u
.ends five_018_wide

.subckt four_0225_split d g
x1 d g n1 split_segment length=0.225u
x2 n1 g n2 split_segment length=0.225u
x3 n2 g n3 split_segment length=0.225u
x4 n3 g 0 split_segment length=0.225u
.ends four_0225_split

.subckt three_030_split d g
x1 d g n1 split_segment length=0.3u
x2 n1 g n2 split_segment length=0.3u
x3 n2 g 0 split_segment length=0.3u
.ends three_030_split

.subckt two_045 d g
x1 d g n1 segment length=0.45u
x2 n1 g 0 segment length=0.45u
.ends two_045

.subckt two_045_split d g
x1 d g n1 split_segment length=0.45u
x2 n1 g 0 split_segment length=0.45u
.ends two_045_split

.subckt one_090 d g
x1 d g 0 segment length=0.9u
.ends one_090

.subckt one_090_split d g
x1 d g 0 split_segment length=0.9u
.ends one_090_split

* -----------------------------------------------------------------------------
* Pairs
* -----------------------------------------------------------------------------
* Names end in the stack's name, which the readings below rebuild from the
* list of stacks. Each pair's gate has a meter of its own, for its AC
* current.

vgate_five_018 gate gate_five_018 0
vfirst_five_018 first_five_018 0 {vdrain}
xfirst_five_018 first_five_018 gate_five_018 five_018
vsecond_five_018 second_five_018 0 {vdrain}
xsecond_five_018 second_five_018 gate_five_018 five_018

vgate_five_018_split gate gate_five_018_split 0
vfirst_five_018_split first_five_018_split 0 {vdrain}
xfirst_five_018_split first_five_018_split gate_five_018_split five_018_split
vsecond_five_018_split second_five_018_split 0 {vdrain}
xsecond_five_018_split second_five_018_split gate_five_018_split five_018_split

vgate_five_018_pairs gate gate_five_018_pairs 0
vfirst_five_018_pairs first_five_018_pairs 0 {vdrain}
xfirst_five_018_pairs first_five_018_pairs gate_five_018_pairs five_018_pairs
vsecond_five_018_pairs second_five_018_pairs 0 {vdrain}
xsecond_five_018_pairs second_five_018_pairs gate_five_018_pairs five_018_pairs

vgate_five_018_wide gate gate_five_018_wide 0
vfirst_five_018_wide first_five_018_wide 0 {vdrain}
xfirst_five_018_wide first_five_018_wide gate_five_018_wide five_018_wide
vsecond_five_018_wide second_five_018_wide 0 {vdrain}
xsecond_five_018_wide second_five_018_wide gate_five_018_wide five_018_wide

vgate_four_0225_split gate gate_four_0225_split 0
vfirst_four_0225_split first_four_0225_split 0 {vdrain}
xfirst_four_0225_split first_four_0225_split gate_four_0225_split four_0225_split
vsecond_four_0225_split second_four_0225_split 0 {vdrain}
xsecond_four_0225_split second_four_0225_split gate_four_0225_split four_0225_split

vgate_three_030_split gate gate_three_030_split 0
vfirst_three_030_split first_three_030_split 0 {vdrain}
xfirst_three_030_split first_three_030_split gate_three_030_split three_030_split
vsecond_three_030_split second_three_030_split 0 {vdrain}
xsecond_three_030_split second_three_030_split gate_three_030_split three_030_split

vgate_two_045 gate gate_two_045 0
vfirst_two_045 first_two_045 0 {vdrain}
xfirst_two_045 first_two_045 gate_two_045 two_045
vsecond_two_045 second_two_045 0 {vdrain}
xsecond_two_045 second_two_045 gate_two_045 two_045

vgate_two_045_split gate gate_two_045_split 0
vfirst_two_045_split first_two_045_split 0 {vdrain}
xfirst_two_045_split first_two_045_split gate_two_045_split two_045_split
vsecond_two_045_split second_two_045_split 0 {vdrain}
xsecond_two_045_split second_two_045_split gate_two_045_split two_045_split

vgate_one_090 gate gate_one_090 0
vfirst_one_090 first_one_090 0 {vdrain}
xfirst_one_090 first_one_090 gate_one_090 one_090
vsecond_one_090 second_one_090 0 {vdrain}
xsecond_one_090 second_one_090 gate_one_090 one_090

vgate_one_090_split gate gate_one_090_split 0
vfirst_one_090_split first_one_090_split 0 {vdrain}
xfirst_one_090_split first_one_090_split gate_one_090_split one_090_split
vsecond_one_090_split second_one_090_split 0 {vdrain}
xsecond_one_090_split second_one_090_split gate_one_090_split one_090_split

.control
set num_threads=1
set stacks = ( five_018 five_018_split five_018_pairs five_018_wide four_0225_split three_030_split two_045 two_045_split one_090 one_090_split )

* -----------------------------------------------------------------------------
* Gate sweep
* -----------------------------------------------------------------------------
* Readings between sweep points are interpolated. Both stacks of a pair move
* alike over a 1 mV step, so their ratio is not.

dc vgate -0.3 0.6 1m
set sweep_plot = $curplot

* stack current of full scale with its pedestal, and the pedestal alone, at
* slow, typical and fast
let celsius = v(temperature)[0]
if celsius < 0
  let full = 4.78e-6
  let pedestal = 0.12e-6
else
  if celsius > 50
    let full = 10.03e-6
    let pedestal = 0.25e-6
  else
    let full = 6.46e-6
    let pedestal = 0.16e-6
  end
end
let raised = 1.2 * full

foreach stack $stacks
  let first = -i(vfirst_$stack)
  let second = -i(vsecond_$stack)
  let gate_volts = -1
  let second_at_full = -1
  let gate_raised = -1
  let gate_zero_volts = -1
  let leak = -1
  meas dc gate_volts find v(gate) when first = full
  meas dc second_at_full find second when first = full
  meas dc gate_raised find v(gate) when first = raised
  meas dc gate_zero_volts find v(gate) when first = pedestal
  meas dc leak find first at = 0
  if gate_volts < -0.29 or gate_raised < -0.29 or gate_zero_volts < -0.29 or leak < 0
    echo "Error: stack $stack has a reading outside the gate sweep"
  else
    let match_{$stack}_pct = 100 * (second_at_full / full - 1)
    let gate_{$stack}_mv = 1000 * gate_volts
    let gate_zero_{$stack}_mv = 1000 * gate_zero_volts
    let leak_{$stack}_na = 1e9 * leak
    let slope_{$stack}_per_v = ln(1.2) / (gate_raised - gate_volts)
    print match_{$stack}_pct gate_{$stack}_mv gate_zero_{$stack}_mv leak_{$stack}_na slope_{$stack}_per_v
  end
end

* -----------------------------------------------------------------------------
* Gate capacitance
* -----------------------------------------------------------------------------
* Every stack at the gate voltage of today's stack at full scale, so that the
* stacks of 70 / 0.18 um compare at one operating point.

let gate_today = {$sweep_plot}.gate_five_018_mv / 1000
alter vgate dc = $&gate_today
alter vgate acmag = 1
ac lin 1 100k 100k
foreach stack $stacks
  let capacitance_{$stack}_ff = 1e15 * imag(i(vgate_$stack)) / (2 * pi * 100e3) / 2
  print capacitance_{$stack}_ff
end
alter vgate dc = 0
alter vgate acmag = 0

* -----------------------------------------------------------------------------
* Length sensitivity
* -----------------------------------------------------------------------------
* The current that 2 nm more on every segment takes away at a fixed gate,
* from the gate's move at full scale.

alterparam length_shift = 2e-9
reset
dc vgate -0.3 0.6 1m
foreach stack $stacks
  let first = -i(vfirst_$stack)
  let gate_longer = -1
  let full = {$sweep_plot}.full
  meas dc gate_longer find v(gate) when first = full
  let gate_before = {$sweep_plot}.gate_{$stack}_mv / 1000
  let length_{$stack}_pct = -100 * {$sweep_plot}.slope_{$stack}_per_v * (gate_longer - gate_before)
  print length_{$stack}_pct
end
.endc

.end
