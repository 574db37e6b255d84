* same cell twice
.subckt core a b
xr1 a b rppd w=4u l=2.8u
.ends core

.subckt core a b
xr1 a b rppd w=4u l=2.8u
.ends core
