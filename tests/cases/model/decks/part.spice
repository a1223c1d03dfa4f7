* part
.inc inner.spice
v1 a 0 {vdd}
