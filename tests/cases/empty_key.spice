* parameter without a name
.subckt core a b
xr1 a b rppd =4u l=2.8u
.ends core
