dc: detector operating point with EN high, then EN low, no input

* power-down read 10 us after EN falls, because no operating point converges at EN low
.include "$ROOT/benches/sizes.inc"
.param t_fall=100n t_end=10u
vsup vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+10n} 0)
vsourcep sourcep 0 0
vsourcen sourcen 0 0
.include "$ROOT/benches/detector.inc"
.include "$ROOT/benches/detector_vce.inc"
.csparam t_end={t_end}

* as in the startup bench: gear, because the floating emitters stall the
* trapezoidal integrator on the EN edge
.option method=gear reltol=1e-4

.meas tran power_down_ua avg par('-1e6*(i(vsup)+i(ven))') from={t_end-1u} to={t_end}

.control
op
let supply = -1000 * i(vsup)
let common = (v(outp) + v(outn)) / 2
let mixer_common = (v(xdut.mixp) + v(xdut.mixn)) / 2
let mixer_drop = v(vdd) - mixer_common
let vce = vector(10)
let vce[0] = v(xdut.lon) - v(xdut.xsplitter.lo_e1)
let vce[1] = v(xdut.lop) - v(xdut.xsplitter.lo_e2)
let vce[2] = v(xdut.rfn) - v(xdut.xsplitter.rf_e1)
let vce[3] = v(xdut.rfp) - v(xdut.xsplitter.rf_e2)
let vce[4] = v(xdut.mixp) - v(xdut.xmixer.quad_ep)
let vce[5] = v(xdut.mixn) - v(xdut.xmixer.quad_ep)
let vce[6] = v(xdut.mixp) - v(xdut.xmixer.quad_en)
let vce[7] = v(xdut.mixn) - v(xdut.xmixer.quad_en)
let vce[8] = v(xdut.xmixer.quad_ep) - v(xdut.xmixer.rf_ep)
let vce[9] = v(xdut.xmixer.quad_en) - v(xdut.xmixer.rf_en)
let worst = vecmax(vce)
echo "supply_ma = $&supply"
echo "output_common_mode_v = $&common"
echo "mixer_common_mode_v = $&mixer_common"
echo "mixer_drop_v = $&mixer_drop"
echo "vce_enabled_v = $&worst"
tran 50n $&t_end
rusage all
quit
.endc

.end
