* Chain of bias, splitter, mixer core, filter and buffer with its supply,
* enable, trim pins, source network and ADC load. The deck that includes it
* drives node amp with the peak amplitude at the inputs.
*
* The input termination and the coupling network are not drawn yet, so the
* chain supplies them: 50 ohm from each input to VCM, and each mixer base
* fed from its bias line through 10 kohm with 0.5 pF from the splitter copy.
* The source is 100 ohm differential and AC-coupled.

vsup vdd 0 {vdd}
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

* balanced source
bsourcep sourcep 0 v = v(amp) * sin(2 * pi * {freq} * time)
bsourcen sourcen 0 v = -v(amp) * sin(2 * pi * {freq} * time)
rsourcep sourcep couplep 50
rsourcen sourcen couplen 50
csourcep couplep inp 100p
csourcen couplen inn 100p

xbias vdd 0 en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower bias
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
xmixer mixp mixn mlop mlon mrfp mrfn tail_mix 0 mixer_core
xfilter vdd 0 mixp mixn filtp filtn filter
xbuffer vdd 0 en tail_buf filtp filtn drvp drvn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 buffer
cadcp outp 0 {adc_load}
cadcn outn 0 {adc_load}

* The zero reading is a small difference of large node voltages, so the
* default reltol leaves it tens of millivolts off.
* The trim search picks the solver (benches/trim_search.inc).
.option reltol=1e-4

* collector-emitter voltage of every HBT over the whole run
.meas tran vce_a1 max par('v(lon)-v(xsplitter.lo_e1)')
.meas tran vce_a2 max par('v(lop)-v(xsplitter.lo_e2)')
.meas tran vce_b1 max par('v(rfn)-v(xsplitter.rf_e1)')
.meas tran vce_b2 max par('v(rfp)-v(xsplitter.rf_e2)')
.meas tran vce_q1 max par('v(mixp)-v(xmixer.quad_ep)')
.meas tran vce_q2 max par('v(mixn)-v(xmixer.quad_ep)')
.meas tran vce_q3 max par('v(mixp)-v(xmixer.quad_en)')
.meas tran vce_q4 max par('v(mixn)-v(xmixer.quad_en)')
.meas tran vce_q5 max par('v(xmixer.quad_ep)-v(xmixer.rf_ep)')
.meas tran vce_q6 max par('v(xmixer.quad_en)-v(xmixer.rf_en)')
.meas tran vce_splitter param='max(max(vce_a1,vce_a2),max(vce_b1,vce_b2))'
.meas tran vce_mixer param='max(max(max(vce_q1,vce_q2),max(vce_q3,vce_q4)),max(vce_q5,vce_q6))'
.meas tran vce_max_v param='max(vce_splitter,vce_mixer)'
