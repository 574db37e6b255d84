* 16 + 16 + 20 + 20 + 6 + 1 + 1 MOS fingers, and an rppd and an npn13g2
.subckt pair inp inn outp outn bias vdd vss
xm1 outp inp tail vss sg13_hv_nmos w=320u l=2u ng=16
xm2 outn inn tail vss sg13_hv_nmos w=320u l=2u ng=16
xl1 outp outp vdd vdd sg13_hv_pmos w=200u l=1u ng=20
XL2 OUTN OUTN VDD VDD SG13_HV_PMOS W=200U L=1U NG=20
xt tail bias vss vss sg13_lv_nmos w=60u l=1u
+ ng=6
xd bias bias vss vss sg13_lv_nmos w=10u l=1u ng=1
xs bias bias vdd vdd sg13_lv_pmos w=1u l=1u
xr tail vss vss rppd w=2u l=10u
xq vdd bias vss vss npn13g2 nx=1 le=0.9u we=0.07u
.ends pair

.subckt other a vss
xo a a vss vss sg13_hv_nmos w=10u l=1u ng=40
.ends other
