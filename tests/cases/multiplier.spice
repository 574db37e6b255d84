* multiplier on an instance
.subckt core a b
xr1 a b rppd w=4u l=2.8u M=2
.ends core
