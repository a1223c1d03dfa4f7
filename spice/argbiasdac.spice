* =============================================================================
* argbiasdac.spice  --  whole analog circuit of the bias-current DAC
* =============================================================================

.include argbiasdac_wires.spice

.subckt argbiasdac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5 CODE6 TEST SEL IOUTA IOUTB PAD DUMP

* reference and bias
xreference    VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 IREF_CB VBP reference
xcascode_bias VDD VSS IREF_CB VBPC VBNC VSUM IBOTA cascode_bias

* unit array and steering
xdac_array    VDD VBP VBPC BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 dac_array
xdac_switch   VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+             BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 SUM DUMP dac_switch

* output branches and test routing
xoutput_mirror VDD VSS SUM VBNC VSUM IBOTA BRA BRB output_mirror
xtest_mux      VDD VSS TEST SEL BRA BRB IOUTA IOUTB PAD test_mux

* estimated wiring of the undrawn blocks
xwires VSS IREF_CB VBP VBPC VBNC VSUM IBOTA BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6
+      SUM BRA BRB argbiasdac_wires

.ends argbiasdac
