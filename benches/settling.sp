settling: detector readings after a step from zero to 2 A2 at 4 GHz

.param tstep=20p
.include "$ROOT/benches/settling.inc"

.end
