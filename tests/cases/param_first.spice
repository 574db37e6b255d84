* parameter ahead of the model
.subckt core a b
xr1 a w=4u b rppd
.ends core
