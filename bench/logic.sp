* argbiasdac model driven by the test sequencer
* =============================================================================
* logic.sp  --  sequencer in d_cosim around the Verilog-A model
* =============================================================================
* The tester program with its .tran (tester.spice), the sequencer's build
* (sequencer.vvp) and the model's build sit in the run folder, because
* ngspice lowers the case of a path in sim_args.

.param vdd = 1.2

vsupply VDD 0 {vdd}

.include tester.spice

* tester lines behind 1 kohm
rtclk    tclk_drive   tclk     1k
rtrst    trst_drive   trst_n   1k
rtest    test_drive   TEST     1k
rwalk    walk_drive   walk     1k
rcode_in6 code_in6_drive code_in6 1k
rcode_in5 code_in5_drive code_in5 1k
rcode_in4 code_in4_drive code_in4 1k
rcode_in3 code_in3_drive code_in3 1k
rcode_in2 code_in2_drive code_in2 1k
rcode_in1 code_in1_drive code_in1 1k
rcode_in0 code_in0_drive code_in0 1k

* sequencer; vector ports reach d_cosim most significant bit first
asample [tclk trst_n TEST walk code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+       [d_tclk d_trst_n d_test d_walk d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0] tester_in
aseq    [d_tclk d_trst_n d_test d_walk d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0]
+       [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sel1 d_sel0 d_done] sequencer
adrive  [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sel1 d_sel0 d_done]
+       [logic6 logic5 logic4 logic3 logic2 logic1 logic0 logic_sel1 logic_sel0 logic_done] logic_out

* One threshold only: a level between two reaches Icarus as x, and 0, x, 1
* counts as two rising edges of tclk.
.model tester_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

* sequencer outputs behind 1 kohm into 50 fF pins
rcode6 logic6 CODE6 1k
rcode5 logic5 CODE5 1k
rcode4 logic4 CODE4 1k
rcode3 logic3 CODE3 1k
rcode2 logic2 CODE2 1k
rcode1 logic1 CODE1 1k
rcode0 logic0 CODE0 1k
rsel1  logic_sel1 SEL1 1k
rsel0  logic_sel0 SEL0 1k
rdone  logic_done DONE 1k
ccode6 CODE6 0 50f
ccode5 CODE5 0 50f
ccode4 CODE4 0 50f
ccode3 CODE3 0 50f
ccode2 CODE2 0 50f
ccode1 CODE1 0 50f
ccode0 CODE0 0 50f
csel1  SEL1  0 50f
csel0  SEL0  0 50f
cdone  DONE  0 50f

* model at the untrimmed trim code 1000
ndut VDD 0 0 0 0 VDD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP argbiasdac
.model argbiasdac argbiasdac_model

* receivers and tester at 0.6 V
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
vloadc loadc 0 0.6
rloada loada IOUTA 1k
rloadb loadb IOUTB 1k
rloadc loadc IOUTC 1k
cpad PAD 0 0.5p
rtester PAD tester 1k
vtester tester 0 0.6

.control
pre_osdi argbiasdac_model.osdi
set num_threads=1
save i(vtester) i(vloada) i(vloadb) i(vloadc) v(SEL0) v(SEL1) v(DONE)
run
let pad   = -i(vtester)
let iouta = -i(vloada)
let ioutb = -i(vloadb)
let ioutc = -i(vloadc)
let sel0  = v(SEL0)
let sel1  = v(SEL1)
let done  = v(DONE)
set wr_singlescale
set wr_vecnames
wrdata readings.txt pad iouta ioutb ioutc sel0 sel1 done
.endc

.end
