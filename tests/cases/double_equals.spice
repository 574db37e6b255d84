* parameter with two values
.subckt core a b
xr1 a b rppd w=4u=2u l=2.8u
.ends core
