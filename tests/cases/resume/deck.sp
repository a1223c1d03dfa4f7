* resume test deck
.param code = 127
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
tran 1u 10u
.endc
.end
