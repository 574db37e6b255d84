trim: output buffer alone, reading at each trim code about mid-range

* one window of codes around each segment carry and around the sign's -64
.include "$ROOT/benches/sizes.inc"
.include "$ROOT/benches/buffer.inc"

* code to pins
.func magnitude(code) {floor(abs(code) + 0.5)}
.func bit(code, weight) {floor(magnitude(code) / weight) - 2 * floor(magnitude(code) / (2 * weight))}
vcode code 0 0
btrim0 trim0 0 v = {vdd} * bit(v(code), 1)
btrim1 trim1 0 v = {vdd} * bit(v(code), 2)
btrim2 trim2 0 v = {vdd} * bit(v(code), 4)
btrim3 trim3 0 v = {vdd} * bit(v(code), 8)
btrim4 trim4 0 v = {vdd} * bit(v(code), 16)
btrim5 trim5 0 v = {vdd} * bit(v(code), 32)
btrim6 trim6 0 v = {vdd} * bit(v(code), 64)
btrim7 trim7 0 v = {vdd} * (v(code) < -0.5 ? 1 : 0)

.control
* window at +32
alter vcode dc = 32
dc isignal -150u 150u 1u
let output = v(drvp) - v(drvn)
meas dc aim_32 when output=-0.45
alter isignal dc = $&aim_32
dc vcode 24 40 1
let reading = v(drvp) - v(drvn)
let steps = reading[1,16] - reading[0,15]
let largest_32 = vecmax(abs(steps))
let lowest_32 = vecmin(steps)
let at_32 = vecmax((abs(steps) ge largest_32) * (v(code)[1,16] + 1000)) - 1000
let mean_32 = (reading[16] - reading[0]) / 16
set largest_32 = "$&largest_32"
set lowest_32 = "$&lowest_32"
set at_32 = "$&at_32"
set mean_32 = "$&mean_32"
echo "window 32 largest $largest_32 at $at_32 lowest $lowest_32"

* window at +64
alter vcode dc = 64
dc isignal -150u 150u 1u
let output = v(drvp) - v(drvn)
meas dc aim_64 when output=-0.45
alter isignal dc = $&aim_64
dc vcode 56 72 1
let reading = v(drvp) - v(drvn)
let steps = reading[1,16] - reading[0,15]
let largest_64 = vecmax(abs(steps))
let lowest_64 = vecmin(steps)
let at_64 = vecmax((abs(steps) ge largest_64) * (v(code)[1,16] + 1000)) - 1000
let mean_64 = (reading[16] - reading[0]) / 16
set largest_64 = "$&largest_64"
set lowest_64 = "$&lowest_64"
set at_64 = "$&at_64"
set mean_64 = "$&mean_64"
echo "window 64 largest $largest_64 at $at_64 lowest $lowest_64"

* window at +96
alter vcode dc = 96
dc isignal -150u 150u 1u
let output = v(drvp) - v(drvn)
meas dc aim_96 when output=-0.45
alter isignal dc = $&aim_96
dc vcode 88 104 1
let reading = v(drvp) - v(drvn)
let steps = reading[1,16] - reading[0,15]
let largest_96 = vecmax(abs(steps))
let lowest_96 = vecmin(steps)
let at_96 = vecmax((abs(steps) ge largest_96) * (v(code)[1,16] + 1000)) - 1000
let mean_96 = (reading[16] - reading[0]) / 16
set largest_96 = "$&largest_96"
set lowest_96 = "$&lowest_96"
set at_96 = "$&at_96"
set mean_96 = "$&mean_96"
echo "window 96 largest $largest_96 at $at_96 lowest $lowest_96"

* window at -64
alter vcode dc = -64
dc isignal -150u 150u 1u
let output = v(drvp) - v(drvn)
meas dc aim_minus64 when output=-0.45
alter isignal dc = $&aim_minus64
dc vcode -72 -56 1
let reading = v(drvp) - v(drvn)
let steps = reading[1,16] - reading[0,15]
let largest_minus64 = vecmax(abs(steps))
let lowest_minus64 = vecmin(steps)
let at_minus64 = vecmax((abs(steps) ge largest_minus64) * (v(code)[1,16] + 1000)) - 1000
let mean_minus64 = (reading[16] - reading[0]) / 16
set largest_minus64 = "$&largest_minus64"
set lowest_minus64 = "$&lowest_minus64"
set at_minus64 = "$&at_minus64"
set mean_minus64 = "$&mean_minus64"
echo "window minus64 largest $largest_minus64 at $at_minus64 lowest $lowest_minus64"

* every window
let largest_step = $largest_32
let largest_code = $at_32
let candidate = $largest_64
if candidate gt largest_step
  let largest_step = $largest_64
  let largest_code = $at_64
end
let candidate = $largest_96
if candidate gt largest_step
  let largest_step = $largest_96
  let largest_code = $at_96
end
let candidate = $largest_minus64
if candidate gt largest_step
  let largest_step = $largest_minus64
  let largest_code = $at_minus64
end
compose lowest values $lowest_32 $lowest_64 $lowest_96 $lowest_minus64
compose means values $mean_32 $mean_64 $mean_96 $mean_minus64
let monotonic = vecmin(lowest) gt 0
let nominal = mean(means)
let full_scale = 254 * nominal
echo "trim_largest_step_v = $&largest_step"
echo "trim_largest_step_code = $&largest_code"
echo "trim_monotonic = $&monotonic"
echo "trim_nominal_step_v = $&nominal"
echo "trim_full_scale_v = $&full_scale"
rusage all
.endc

.end
