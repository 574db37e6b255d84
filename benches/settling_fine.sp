settling_fine: the settling bench at half the benches' time step

.param tstep=10p
.include "$ROOT/benches/settling.inc"

.end
