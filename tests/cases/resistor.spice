* R element inside the cell
.subckt core a b
xr1 a b rppd w=4u l=2.8u
r2 a b 200
.ends core
