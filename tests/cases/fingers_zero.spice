* ng of zero
.subckt pair a b vss
xm1 a b vss vss sg13_hv_nmos w=20u l=1u ng=0
.ends pair
