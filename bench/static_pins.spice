* =============================================================================
* static_pins.spice  --  code, test and select pins held by the bench
* =============================================================================
* Each pin is a gate on VDD behind 10 kohm. A select voltage carries the code
* (0 to 127), the branch select (0 to 3, SEL1 SEL0) or the level (0 or 1); a
* deck steps it with a PWL. Between two
* codes each pin moves linearly from one level to the other, so a code step
* of the select voltage gives every changing pin the same edge.

.func code_bit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
.func smooth_bit(x, weight) {(1 - (x - floor(x))) * code_bit(floor(x), weight) + (x - floor(x)) * code_bit(floor(x) + 1, weight)}

.param code = 127 test_level = 0 sel_level = 0
vcode_select code_select 0 {code}
vtest_select test_select 0 {test_level}
vsel_select  sel_select  0 {sel_level}

bcode0 code0_drive 0 v = v(VDD) * smooth_bit(v(code_select), 1)
bcode1 code1_drive 0 v = v(VDD) * smooth_bit(v(code_select), 2)
bcode2 code2_drive 0 v = v(VDD) * smooth_bit(v(code_select), 4)
bcode3 code3_drive 0 v = v(VDD) * smooth_bit(v(code_select), 8)
bcode4 code4_drive 0 v = v(VDD) * smooth_bit(v(code_select), 16)
bcode5 code5_drive 0 v = v(VDD) * smooth_bit(v(code_select), 32)
bcode6 code6_drive 0 v = v(VDD) * smooth_bit(v(code_select), 64)
rcode0 code0_drive CODE0 10k
rcode1 code1_drive CODE1 10k
rcode2 code2_drive CODE2 10k
rcode3 code3_drive CODE3 10k
rcode4 code4_drive CODE4 10k
rcode5 code5_drive CODE5 10k
rcode6 code6_drive CODE6 10k

btest test_drive 0 v = v(VDD) * v(test_select)
bsel0 sel0_drive 0 v = v(VDD) * smooth_bit(v(sel_select), 1)
bsel1 sel1_drive 0 v = v(VDD) * smooth_bit(v(sel_select), 2)
rtest test_drive TEST 10k
rsel0 sel0_drive SEL0 10k
rsel1 sel1_drive SEL1 10k
