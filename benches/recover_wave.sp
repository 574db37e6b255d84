recover_wave: the outputs of the recover bench's run at 2 GHz, written for reading settle_us by hand

.include "$ROOT/benches/sizes.inc"
.param freq=2e9 window=5n hold=2.5u
.include "$ROOT/benches/recover_steps.inc"
.option reltol=1e-4
.csparam tstep={tstep}
.csparam stop={stop}
.csparam long_from={16*segment}

.include "$ROOT/benches/trim_search.inc"

* outputs from the start of the long step, to recover_wave.txt
* in the run folder
.control
tran $&tstep $&stop $&long_from
let output = v(outp) - v(outn)
wrdata recover_wave.txt output
let start = long_from * 1e6
echo "long_from_us = $&start"
rusage all
quit
.endc

.end
