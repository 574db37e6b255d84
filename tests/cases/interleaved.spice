* two devices written in turns, and a third that differs in width
.subckt bank a b c vss
xa1 a b vss rppd w=4u l=2u
xb1 c b vss rppd w=4u l=2u
xa2 a b vss rppd w=4u l=2u
XB2 C B VSS RPPD W=4U L=2U
xw1 a b vss rppd w=2u l=2u
xa3 a b vss rppd w=4u l=2u
.ends bank
