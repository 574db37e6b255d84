* fog-gauge size from spec/detector.toml and char/npn13g2_ft.csv, do not edit

.subckt termination inp inn vcm vss

xrp inp vcm vss rppd w=10u l=1.65u
xrn inn vcm vss rppd w=10u l=1.65u
xc_1 vcm vss cap_cmim w=29.76u l=29.76u
xc_2 vcm vss cap_cmim w=29.76u l=29.76u
xc_3 vcm vss cap_cmim w=29.76u l=29.76u

.ends termination
