* cell without ports
.subckt core
xr1 a b rppd w=4u l=2.8u
.ends core
