buffer_step: buffer alone, readings after a 2 uA step of the mixer current from -0.45 V

.include "$ROOT/benches/sizes.inc"
.include "$ROOT/benches/buffer.inc"
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0
* 0.13 to 0.4 V up from -0.45 V at the reading, 5 ns after the start
istep mixn mixp pwl(0 0 5n 0 5.01n -2u 300n -2u)
.option reltol=1e-4 klu
.control
dc isignal -20u 20u 0.1u
let output = v(drvp) - v(drvn)
meas dc aim when output=-0.45
alter isignal dc = $&aim
tran 20p 205n
let reading = v(drvp) - v(drvn)
let filter = v(filtp) - v(filtn)
let s1 = v(xdut.s1p) - v(xdut.s1n)
let s2 = v(xdut.s2p) - v(xdut.s2n)
let s4 = v(xdut.s4p) - v(xdut.s4n)
let gx = v(xdut.gxp) - v(xdut.gxn)

* 2 ns averages every 5 ns of the step
foreach node reading filter s1 s2 s4 gx
  meas tran settle_{$node}_zero avg $node from=0 to=5n
  let ns = 5
  while ns <= 200
    let to = 5e-9 + ns * 1e-9
    let from = to - 2e-9
    meas tran settle_{$node}_{$&ns}ns avg $node from=$&from to=$&to
    let ns = ns + 5
  end
end
rusage all
.endc
.end
