* Settling bench body: a step from zero to 2 A2 at 4 GHz, held for hold.
* The deck sets tstep. Every 5 ns of the step prints a window average of
* the reading ahead of the output pole and of the nodes that feed it.
.include "$ROOT/benches/sizes.inc"
.param first=20n hold=300n window=5n
vsup vdd 0 {vdd}
ven en 0 {vdd}
vtone tone 0 4e9
vamp amp 0 pwl(0 0 {first} 0 {first+10p} {2*a2} {first+hold} {2*a2})
.include "$ROOT/benches/detector_drive.inc"
.include "$ROOT/benches/detector.inc"
.option reltol=1e-4
.csparam first={first}
.csparam hold={hold}
.csparam window={window}
.csparam tstep={tstep}

.include "$ROOT/benches/trim_search.inc"

.control
let stop = first + hold
tran $&tstep $&stop
let reading = v(drvp) - v(drvn)
let filter = v(xdut.filtp) - v(xdut.filtn)
let mixer = v(xdut.mixp) - v(xdut.mixn)
let vcm = v(xdut.vcm)
let vquad = v(xdut.vquad)
let vlower = v(xdut.vlower)
let tail_mix = v(xdut.tail_mix)

let from = first - window
foreach node reading filter mixer vcm vquad vlower tail_mix
  meas tran settle_{$node}_zero avg $node from=$&from to=$&first
end

let ns = 5
while ns <= hold * 1e9
  let to = first + ns * 1e-9
  let from = to - window
  foreach node reading filter mixer vcm vquad vlower tail_mix
    meas tran settle_{$node}_{$&ns}ns avg $node from=$&from to=$&to
  end
  let ns = ns + 5
end
rusage all
quit
.endc
