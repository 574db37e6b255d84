mixer core output noise through the planned two-pole 200 MHz filter

* Bias as in the mixer core bench, with no signal. The filter is ideal and
* noiseless, with the plan's two equal poles, and buffered so that the
* sections do not load each other. The output noise is referred back to a
* differential current through the load.
.include "$ROOT/benches/sizes.inc"
.param pole=200e6 rfilter=1k

vsup vdd 0 {vdd}
rloadp vdd outp {mixer_rload}
rloadn vdd outn {mixer_rload}
itail tail 0 {mixer_itail}
vlop lop 0 {vdd-0.6}
vlon lon 0 {vdd-0.6}
vrfp rfp 0 dc {0.45*vdd} ac 1
vrfn rfn 0 {0.45*vdd}

xdut outp outn lop lon rfp rfn tail 0 mixer_core

ediff diff 0 outp outn 1
rfirst diff first {rfilter} noisy=0
cfirst first 0 {1/(6.283185307*pole*rfilter)}
ebuffer middle 0 first 0 1
rsecond middle second {rfilter} noisy=0
csecond second 0 {1/(6.283185307*pole*rfilter)}

.control
op
let rload = @rloadp[resistance]
set load_ohms = "$&rload"
noise v(second) vrfp dec 50 1e3 100e9
setplot noise2
let noise_v = 1e6 * onoise_total
let noise_a = 1e9 * onoise_total / $load_ohms
echo "output_noise_uv = $&noise_v"
echo "noise_current_na = $&noise_a"
.endc
.end
