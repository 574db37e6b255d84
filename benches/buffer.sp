buffer: DC gain and linearity of the output buffer alone, trim code 0

* gain and linearity from a least-squares line over the points within +-0.5 V
.include "$ROOT/benches/sizes.inc"
.include "$ROOT/benches/buffer.inc"

* trim code 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

.control
dc isignal -10u 10u 0.1u
let input = v(filtp) - v(filtn)
let output = v(drvp) - v(drvn)
let inside = abs(output) le 0.5
let count = mean(inside) * length(inside)

* least-squares line about the centre of the fitted points
let centre_input = mean(inside * input) / mean(inside)
let centre_output = mean(inside * output) / mean(inside)
let slope = mean(inside * (input - centre_input) * (output - centre_output)) / mean(inside * (input - centre_input)^2)
let residual = inside * (output - centre_output - slope * (input - centre_input))
let largest = vecmax(abs(residual))

* span of the line across the fitted points
let low = vecmin(input)
let high = vecmax(input)
let top = low + vecmax(inside * (input - low))
let bottom = high - vecmax(inside * (high - input))
let span = abs(slope * (top - bottom))
let linearity = 100 * largest / span

* A sweep that falls short of either end would fit only part of the range.
let reach = vecmax(output) ge 0.5 and vecmin(output) le -0.5
if reach
  echo "buffer_gain = $&slope"
  echo "buffer_linearity_pct = $&linearity"
else
  echo "buffer_gain = failed"
  echo "buffer_linearity_pct = failed"
end
echo "buffer_fit_points = $&count"
rusage all
.endc

.end
