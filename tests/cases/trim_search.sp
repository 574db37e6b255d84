trim search on an ideal trimmed buffer

* The reading is offset + (TRIM<7> ? -1 : +1) * magnitude * step, and a pin
* counts as high above half the supply.
.param offset=0 step=0.07
.func high(volts) {u(volts - vdd/2)}

vsup vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

bdrvp drvp 0 v = {offset} + (1 - 2*high(v(trim7))) * {step} * (high(v(trim0))
+ + 2*high(v(trim1)) + 4*high(v(trim2)) + 8*high(v(trim3))
+ + 16*high(v(trim4)) + 32*high(v(trim5)) + 64*high(v(trim6)))
vdrvn drvn 0 0

.include "$ROOT/benches/trim_search.inc"

.end
