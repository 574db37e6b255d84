* device table case: two repeated HBT instances and one resistor

.subckt mixer_core vdd vss out
xq1_1 out vdd vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1_2 out vdd vss vss npn13G2 Nx=1 le=0.9u we=0.07u
xre_p out vss vss rppd w=4u l=2.56u
.ends mixer_core
