* ng that is not a whole number
.subckt pair a b vss
xm1 a b vss vss sg13_hv_nmos w=20u l=1u ng=2
xm2 a b vss vss sg13_lv_pmos w=20u l=1u ng=1.5
.ends pair
