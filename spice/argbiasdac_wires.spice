* =============================================================================
* argbiasdac_wires.spice  --  estimated wire loads between the blocks
* =============================================================================
* Each value is the route's estimated length at 0.1 fF/um on Metal2 and Metal3
* over substrate, fringe included. VBP and VBPC run along the rows of the
* drawn array, whose extracted netlist carries them, so they have no estimate
* here. The bit lines keep theirs, from the array's pins to the switches.

.subckt argbiasdac_wires VSS IREF_CB VBP VBPC VBNC VSUM IBOTA BIT0 BIT1 BIT2
+ BIT3 BIT4 BIT5 BIT6 SUM BRA BRB BRC

* bias routes between the reference, cascode_bias and the mirror
cwire_iref_cb IREF_CB VSS 15f
cwire_vbnc    VBNC    VSS 20f
cwire_vsum    VSUM    VSS 15f
cwire_ibota   IBOTA   VSS 15f

* bit lines, array edge to switches
cwire_bit0    BIT0    VSS 12f
cwire_bit1    BIT1    VSS 12f
cwire_bit2    BIT2    VSS 12f
cwire_bit3    BIT3    VSS 12f
cwire_bit4    BIT4    VSS 12f
cwire_bit5    BIT5    VSS 12f
cwire_bit6    BIT6    VSS 12f

* summing node and output branches
cwire_sum     SUM     VSS 25f
cwire_bra     BRA     VSS 20f
cwire_brb     BRB     VSS 20f
cwire_brc     BRC     VSS 20f

.ends argbiasdac_wires
