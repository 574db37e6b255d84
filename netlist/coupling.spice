* fog-gauge size from spec/detector.toml and char/npn13g2_ft.csv, do not edit

.subckt coupling lop lon rfp rfn mlop mlon mrfp mrfn vquad vlower vss

* mlop
xc_mlop_1 mlop lop cap_cmim w=17.46u l=17.46u
xr_mlop_1 mlop vquad vss rppd w=1u l=33.19u

* mlon
xc_mlon_1 mlon lon cap_cmim w=17.46u l=17.46u
xr_mlon_1 mlon vquad vss rppd w=1u l=33.19u

* mrfp
xc_mrfp_1 mrfp rfp cap_cmim w=17.46u l=17.46u
xr_mrfp_1 mrfp vlower vss rppd w=1u l=33.19u

* mrfn
xc_mrfn_1 mrfn rfn cap_cmim w=17.46u l=17.46u
xr_mrfn_1 mrfn vlower vss rppd w=1u l=33.19u

.ends coupling
