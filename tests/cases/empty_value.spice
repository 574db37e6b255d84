* parameter without a value
.subckt core a b
xr1 a b rppd w= l=2.8u
.ends core
