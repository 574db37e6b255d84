match: differential input reflection of the detector to 100 ohm, 2 to 6 GHz

* S11 = 2 v - 1 at the source side of the coupling caps
.include "$ROOT/benches/sizes.inc"
vsup vdd 0 {vdd}
ven en 0 {vdd}
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac 0.5 180
.include "$ROOT/benches/detector.inc"
.option reltol=1e-4

.control
op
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
echo "vce_max_v = $&worst"

ac lin 41 2e9 6e9
let s11 = 2 * (v(couplep) - v(couplen)) - 1
let s11_db = vecmax(db(s11))
let s11_low = db(s11[0])
let s11_high = db(s11[40])
echo "s11_db = $&s11_db"
echo "s11_2ghz_db = $&s11_low"
echo "s11_6ghz_db = $&s11_high"
rusage all
.endc

.end
