* =============================================================================
* argbiasdac.spice  --  whole analog circuit of the bias-current DAC
* =============================================================================

.include argbiasdac_wires.spice

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* The reference's two output lines and the OTA's SUM reference are brought out
* in halves (source side, then load side), so that a testbench can meter the
* reference currents or break the mirror's loop. argbiasdac joins them.

.subckt argbiasdac_core VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5 CODE6 TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN
+ IREF_CB IREF_CB_LOAD IREF_DAC VBP VSUM VSUM_OTA

* reference and bias
xreference    VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 IREF_CB IREF_DAC EN reference
xcascode_bias VDD VSS IREF_CB_LOAD VBPC VBNC VSUM IBOTA EN cascode_bias

* unit array and steering
xdac_array    VDD VBP VBPC BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 dac_array
xdac_switch   VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+             BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 SUM DUMP dac_switch

* output branches and test routing
xoutput_mirror VDD VSS SUM VBNC VSUM_OTA IBOTA BRA BRB BRC EN output_mirror
xtest_mux      VDD VSS TEST SEL0 SEL1 BRA BRB BRC IOUTA IOUTB IOUTC PAD test_mux

* estimated wiring of the undrawn blocks
xwires VSS IREF_CB_LOAD VBP VBPC VBNC VSUM IBOTA BIT0 BIT1 BIT2 BIT3 BIT4 BIT5
+      BIT6 SUM BRA BRB BRC argbiasdac_wires

.ends argbiasdac_core

* -----------------------------------------------------------------------------
* Whole circuit
* -----------------------------------------------------------------------------

.subckt argbiasdac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5 CODE6 TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN

xcore VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+     TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN IREF_CB IREF_CB IREF_DAC IREF_DAC
+     VSUM VSUM
+     argbiasdac_core

.ends argbiasdac
