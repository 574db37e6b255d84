* garbled width
.subckt core a b
xr1 a b rppd
+ w=4uu l=2.8u
.ends core
