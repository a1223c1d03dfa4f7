* =============================================================================
* static_pins.spice  --  code, test and select pins held by the bench
* =============================================================================
* Each pin is a gate on VDD behind 10 kohm; gain 1 is a logic 1. Decks set the
* levels with alter.

ecode0 code0_drive 0 VDD 0 1
ecode1 code1_drive 0 VDD 0 1
ecode2 code2_drive 0 VDD 0 1
ecode3 code3_drive 0 VDD 0 1
ecode4 code4_drive 0 VDD 0 1
ecode5 code5_drive 0 VDD 0 1
ecode6 code6_drive 0 VDD 0 1
rcode0 code0_drive CODE0 10k
rcode1 code1_drive CODE1 10k
rcode2 code2_drive CODE2 10k
rcode3 code3_drive CODE3 10k
rcode4 code4_drive CODE4 10k
rcode5 code5_drive CODE5 10k
rcode6 code6_drive CODE6 10k

etest test_drive 0 VDD 0 0
esel  sel_drive  0 VDD 0 0
rtest test_drive TEST 10k
rsel  sel_drive  SEL  10k
