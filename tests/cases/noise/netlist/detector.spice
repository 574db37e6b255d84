* device table case: one cell placed in the top cell

.subckt detector vdd vss out
xmixer vdd vss out mixer_core
.ends detector
