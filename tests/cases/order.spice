* equal parameters in a different order
.subckt bank a b vss
xr1 a b vss rppd w=4u l=2u
xr2 a b vss rppd l=2u w=4u
.ends bank
