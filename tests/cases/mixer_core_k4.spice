* mixer_core as first drawn, with k = 4 for every device, kept as a reader case
* Each device is k = 4 repeated Nx = 1 instances, because the kit's mismatch is per instance.

.subckt mixer_core outp outn lop lon rfp rfn tail vss

* quad, left pair (emitters on quad_ep)
xq1_1 outp lop quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1_2 outp lop quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1_3 outp lop quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq1_4 outp lop quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2_1 outn lon quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2_2 outn lon quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2_3 outn lon quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq2_4 outn lon quad_ep vss npn13G2 Nx=1 le=0.9u we=0.07u

* quad, right pair (emitters on quad_en)
xq3_1 outp lon quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq3_2 outp lon quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq3_3 outp lon quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq3_4 outp lon quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq4_1 outn lop quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq4_2 outn lop quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq4_3 outn lop quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq4_4 outn lop quad_en vss npn13G2 Nx=1 le=0.9u we=0.07u

* lower pair, driven by the RF copy
xq5_1 quad_ep rfp rf_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq5_2 quad_ep rfp rf_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq5_3 quad_ep rfp rf_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq5_4 quad_ep rfp rf_ep vss npn13G2 Nx=1 le=0.9u we=0.07u
xq6_1 quad_en rfn rf_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq6_2 quad_en rfn rf_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq6_3 quad_en rfn rf_en vss npn13G2 Nx=1 le=0.9u we=0.07u
xq6_4 quad_en rfn rf_en vss npn13G2 Nx=1 le=0.9u we=0.07u

* degeneration, about 200 ohm a side
xre_p rf_ep tail vss rppd w=4u l=2.8u
xre_n rf_en tail vss rppd w=4u l=2.8u

.ends mixer_core
