* continuation at the top

+ w=4u l=2.8u
.subckt core a b
xr1 a b rppd w=4u l=2.8u
.ends core
