mixer core alone: square-law deviation and HBT headroom at 4 GHz

* ideal splitter, loads and tail, with each step on a carrier zero crossing
.include "$ROOT/benches/sizes.inc"
.param freq=4e9 step=2n

vsup vdd 0 {vdd}
rloadp vdd outp {mixer_rload}
rloadn vdd outn {mixer_rload}
itail tail 0 {mixer_itail}

* input amplitude schedule (peak, differential)
vamp amp 0 pwl(0 0 {step} 0 {step+1p} {alow} {2*step} {alow} {2*step+1p} {ahigh} {3*step} {ahigh})

blop lop 0 v = {vdd-0.6} + 0.5*{lo_gain}*v(amp)*sin(2*pi*{freq}*time)
blon lon 0 v = {vdd-0.6} - 0.5*{lo_gain}*v(amp)*sin(2*pi*{freq}*time)
brfp rfp 0 v = {0.45*vdd} + 0.5*{rf_gain}*v(amp)*sin(2*pi*{freq}*time)
brfn rfn 0 v = {0.45*vdd} - 0.5*{rf_gain}*v(amp)*sin(2*pi*{freq}*time)

xdut outp outn lop lon rfp rfn tail 0 mixer_core

.tran 1p {3*step}
.option acct

* DC output of each step, over the last four carrier periods
.meas tran out_zero avg par('v(outp)-v(outn)') from={step-1n} to={step}
.meas tran out_low avg par('v(outp)-v(outn)') from={2*step-1n} to={2*step}
.meas tran out_high avg par('v(outp)-v(outn)') from={3*step-1n} to={3*step}
.meas tran law_deviation_pct param='100*abs((out_high-out_zero)/((out_low-out_zero)*(ahigh/alow)*(ahigh/alow))-1)'

* collector-emitter voltage of every HBT
.meas tran vce_q1 max par('v(outp)-v(xdut.quad_ep)')
.meas tran vce_q2 max par('v(outn)-v(xdut.quad_ep)')
.meas tran vce_q3 max par('v(outp)-v(xdut.quad_en)')
.meas tran vce_q4 max par('v(outn)-v(xdut.quad_en)')
.meas tran vce_q5 max par('v(xdut.quad_ep)-v(xdut.rf_ep)')
.meas tran vce_q6 max par('v(xdut.quad_en)-v(xdut.rf_en)')
.meas tran vce_max_v param='max(max(max(vce_q1,vce_q2),max(vce_q3,vce_q4)),max(vce_q5,vce_q6))'

.end
