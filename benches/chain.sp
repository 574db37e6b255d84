chain: bias, splitter, mixer core, filter and buffer, trimmed, at zero, 0.5 A1, 0.5 A2 and 2 A2

* The input termination and the coupling network are not drawn yet, so the
* bench supplies them: 50 ohm from each input to VCM, and each mixer base
* fed from its bias line through 10 kohm with 0.5 pF from the splitter copy.
* The source is 100 ohm differential and AC-coupled, and A is the amplitude
* at the inputs. The step readings are taken ahead of the output poles.
.include "$ROOT/benches/sizes.inc"
.param freq=4e9 first=20n segment=60n window=5n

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

* drive
vamp amp 0 pwl(0 0 {first} 0 {first+10p} {0.5*a1} {first+segment} {0.5*a1} {first+segment+10p} {0.5*a2}
+ {first+2*segment} {0.5*a2} {first+2*segment+10p} {2*a2} {first+3*segment} {2*a2})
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
* default reltol leaves it tens of millivolts off. KLU is faster on the
* extracted cells.
.option klu reltol=1e-4

.include "$ROOT/benches/trim_search.inc"

.tran 20p {first+3*segment}

* step readings over whole carrier periods at the end of each segment
.meas tran step_zero avg par('v(drvp)-v(drvn)') from={first-window} to={first}
.meas tran step_a1 avg par('v(drvp)-v(drvn)') from={first+segment-window} to={first+segment}
.meas tran step_a2 avg par('v(drvp)-v(drvn)') from={first+2*segment-window} to={first+2*segment}
.meas tran step_top avg par('v(drvp)-v(drvn)') from={first+3*segment-window} to={first+3*segment}
.meas tran span_v param='step_top-step_zero'
.meas tran input_offset_mv avg par('1000*(v(filtp)-v(filtn))') from={first-window} to={first}
.meas tran low_mv param='1000*(step_a1-step_zero)'
.meas tran mid_mv param='1000*(step_a2-step_zero)'

* largest reading at the drivers and at the outputs
.meas tran drive_high max par('v(drvp)-v(drvn)')
.meas tran drive_low min par('v(drvp)-v(drvn)')
.meas tran output_high max par('v(outp)-v(outn)')
.meas tran output_low min par('v(outp)-v(outn)')
.meas tran max_output_v param='max(max(abs(drive_high),abs(drive_low)),max(abs(output_high),abs(output_low)))'
.meas tran common_mode_v avg par('(v(outp)+v(outn))/2') from={first+3*segment-window} to={first+3*segment}
.meas tran supply_ma avg par('-1000*i(vsup)') from={first-window} to={first}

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

.end
