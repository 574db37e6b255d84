* stand-in for the bias cell: ideal tails, lines 10 mV above, 20 mV below
* and exactly on the level plan, and 3.3 Mohm from the supply, which draws
* 1 uA at 3.3 V whatever EN is
.subckt bias vdd vss en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower
ilo tail_lo vss 0.6m
irf tail_rf vss 1.0m
imix tail_mix vss 1.2m
ibuf tail_buf vss 0.2m
bvcm vcm vss v = v(vdd) - 0.49
bquad vquad vss v = v(vdd) - 0.62
blower vlower vss v = 0.45 * v(vdd)
rleak vdd vss 3.3meg
ren en vss 1g
.ends bias
