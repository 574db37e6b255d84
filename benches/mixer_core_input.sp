mixer core input capacitance at the LO and RF bases, the load of the splitter copies

* one side's capacitance from its base current at 0.5 V
.include "$ROOT/benches/sizes.inc"
.param freq=4e9

vsup vdd 0 {vdd}
rloadp vdd outp {mixer_rload}
rloadn vdd outn {mixer_rload}
itail tail 0 {mixer_itail}
vlop lop 0 dc {vdd-0.6} ac 0.5
vlon lon 0 dc {vdd-0.6} ac 0.5 180
vrfp rfp 0 dc {0.45*vdd} ac 0
vrfn rfn 0 dc {0.45*vdd} ac 0

xdut outp outn lop lon rfp rfn tail 0 mixer_core

.control
let hz = 4e9
ac lin 1 $&hz $&hz
let side = -imag(i(vlop)) / (2 * pi * hz * 0.5)
let lo_input = 1e15 * side
echo "lo_input_ff = $&lo_input"

alter vlop acmag=0
alter vlon acmag=0
alter vrfp acmag=0.5
alter vrfn acmag=0.5
ac lin 1 $&hz $&hz
let side = -imag(i(vrfp)) / (2 * pi * hz * 0.5)
let rf_input = 1e15 * side
echo "rf_input_ff = $&rf_input"
rusage all
.endc

.end
