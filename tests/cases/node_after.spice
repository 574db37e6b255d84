* node after the parameters
.subckt core a b c
xr1 a b rppd w=4u l=2.8u c
.ends core
