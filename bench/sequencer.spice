* =============================================================================
* sequencer.spice  --  tester, test sequencer and its output buffers
* =============================================================================
* d_cosim runs Icarus for one analysis only: a second op or tran, with or
* without reset, finds no ports and holds the outputs low. The sequencer is
* therefore left out (cosim = 0) of every operating point, where the static
* pins stand in for the logic with test low, and alterparam cosim = 1 with a
* reset brings it in for the single transient.

.param cosim  = 0
.param walk   = 1
.param tper   = 12.5u
.param tfirst = 0.5u
.param tedge  = 10n

* test rises after the falling edge that follows the two edges consumed by
* the reset release, so the first advance is the third rising edge.
.param trelease = 0.25u
.param ttest    = {tfirst + 1.5 * tper + 0.1u}

.if (cosim == 1)

* tester, each line behind 1 kohm
vtclk tclk_drive 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper / 2 - tedge} {tper})
vtrst trst_drive 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
vtest test_drive 0 pwl(0 0 {ttest} 0 {ttest + tedge} {vdd})
vwalk walk_drive 0 {walk * vdd}
rtclk tclk_drive tclk   1k
rtrst trst_drive trst_n 1k
rtest test_drive TEST   1k
rwalk walk_drive walk   1k
rcode_in code_in 0      1k

* logic; vector ports reach d_cosim most significant bit first
asample [tclk trst_n TEST walk code_in code_in code_in code_in code_in code_in code_in]
+       [d_tclk d_trst_n d_test d_walk d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0] tester_in
aseq    [d_tclk d_trst_n d_test d_walk d_cin6 d_cin5 d_cin4 d_cin3 d_cin2 d_cin1 d_cin0]
+       [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sel1 d_sel0 d_done] sequencer
adrive  [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sel1 d_sel0 d_done]
+       [logic6 logic5 logic4 logic3 logic2 logic1 logic0 logic_sel1 logic_sel0 logic_done] logic_out

* One threshold only: a level between two reaches Icarus as x, and 0, x, 1
* counts as two rising edges of tclk.
.model tester_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_sequencer.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the kit's buffers drive the core
xbuffer0 CODE0 logic0 VDD 0 sg13g2_buf_2
xbuffer1 CODE1 logic1 VDD 0 sg13g2_buf_2
xbuffer2 CODE2 logic2 VDD 0 sg13g2_buf_2
xbuffer3 CODE3 logic3 VDD 0 sg13g2_buf_2
xbuffer4 CODE4 logic4 VDD 0 sg13g2_buf_2
xbuffer5 CODE5 logic5 VDD 0 sg13g2_buf_2
xbuffer6 CODE6 logic6 VDD 0 sg13g2_buf_2
xbuffer_sel0 SEL0 logic_sel0 VDD 0 sg13g2_buf_2
xbuffer_sel1 SEL1 logic_sel1 VDD 0 sg13g2_buf_2
xbuffer_done DONE logic_done VDD 0 sg13g2_buf_2
cdone DONE 0 20f

.else
.include static_pins.spice
.endif

.include sg13g2_stdcell.spice
