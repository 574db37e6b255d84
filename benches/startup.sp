start-up and EN edges: bias generator, splitter and mixer core from a cold supply

* VDD ramps from zero with EN high, then EN falls and rises again. The
* mixer loads, the input termination and the coupling network are not drawn
* yet, so the bench supplies them: 50 ohm from each input to VCM, and each
* mixer base fed from its bias line through 10 kohm with 0.5 pF from the
* splitter copy.
.include "$ROOT/benches/sizes.inc"
.param ramp=1u
.param t_fall={ramp+5u} t_rise={ramp+10u} t_end={ramp+15u}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
ven en 0 pwl(0 0 {ramp} {vdd} {t_fall} {vdd} {t_fall+10n} 0 {t_rise} 0 {t_rise+10n} {vdd})

xbias vdd 0 en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower bias
vtail_buf vdd tail_buf 0
rtermp inp vcm 50
rtermn inn vcm 50
xsplitter inp inn lop lon rfp rfn tail_lo tail_rf vdd 0 splitter
ccoup_lop lop mlop 0.5p
ccoup_lon lon mlon 0.5p
ccoup_rfp rfp mrfp 0.5p
ccoup_rfn rfn mrfn 0.5p
rbias_lop mlop vquad 10k
rbias_lon mlon vquad 10k
rbias_rfp mrfp vlower 10k
rbias_rfn mrfn vlower 10k
rloadp vdd outp {mixer_rload}
rloadn vdd outn {mixer_rload}
xmixer outp outn mlop mlon mrfp mrfn tail_mix 0 mixer_core

* With EN low the tails are off and the HBT emitters float, which stalls
* the trapezoidal integrator on the edges, so the bench uses gear with a
* tighter relative tolerance.
.option method=gear reltol=1e-4

* A 50 ns print step keeps the 100 us ramp near 30 s on the extracted cells.
* Against a 2 ns step it moved vce_max_v by 3 mV at fast_cold.
.tran 50n {t_end}

.meas tran supply_ma avg par('-1000*i(vsup)') from={t_end-1u} to={t_end}
.meas tran start_s when par('-i(vsup)')=1m rise=1
.meas tran restart_s when par('-i(vsup)')=1m rise=2
.meas tran start_us param='start_s*1e6'
.meas tran restart_us param='(restart_s-t_rise)*1e6'

* collector-emitter voltage of every HBT over the whole run
.meas tran vce_a1 max par('v(lon)-v(xsplitter.lo_e1)')
.meas tran vce_a2 max par('v(lop)-v(xsplitter.lo_e2)')
.meas tran vce_b1 max par('v(rfn)-v(xsplitter.rf_e1)')
.meas tran vce_b2 max par('v(rfp)-v(xsplitter.rf_e2)')
.meas tran vce_q1 max par('v(outp)-v(xmixer.quad_ep)')
.meas tran vce_q2 max par('v(outn)-v(xmixer.quad_ep)')
.meas tran vce_q3 max par('v(outp)-v(xmixer.quad_en)')
.meas tran vce_q4 max par('v(outn)-v(xmixer.quad_en)')
.meas tran vce_q5 max par('v(xmixer.quad_ep)-v(xmixer.rf_ep)')
.meas tran vce_q6 max par('v(xmixer.quad_en)-v(xmixer.rf_en)')
.meas tran vce_splitter param='max(max(vce_a1,vce_a2),max(vce_b1,vce_b2))'
.meas tran vce_mixer param='max(max(max(vce_q1,vce_q2),max(vce_q3,vce_q4)),max(vce_q5,vce_q6))'
.meas tran vce_max_v param='max(vce_splitter,vce_mixer)'

.end
