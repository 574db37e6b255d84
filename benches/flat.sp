flat: detector DC response at 2, 3, 4, 5 and 6 GHz, 20 mV, and the supply current at 40 mV

* supply_ma is the largest 60 ns average of the supply current with signal
.include "$ROOT/benches/sizes.inc"
.param first=10n segment=60n window=5n
.param level={a2}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vtone tone 0 4e9
vamp amp 0 pwl(0 0 {first} 0 {first+10p} {level} {first+segment} {level} {first+segment+10p} {2*level} {first+2*segment} {2*level})
.include "$ROOT/benches/detector_drive.inc"
.include "$ROOT/benches/detector.inc"
.option reltol=1e-4
.csparam first={first}
.csparam segment={segment}
.csparam window={window}

.include "$ROOT/benches/trim_search.inc"

.control
let vce_max = 0
let supply_max = 0
let read_from = first - window
let read_at = first + 60e-9
let signal_from = read_at - window
foreach ghz 2 3 4 5 6
    let hz = $ghz * 1e9
    alter vtone dc = $&hz
    let step = 0.1 / hz
    if step > 20e-12
        let step = 20e-12
    end
    let stop = first + segment
    if $ghz = 4
        let stop = first + 2 * segment
    end
    tran $&step $&stop
    let reading = v(drvp) - v(drvn)
    meas tran zero_{$ghz}ghz avg reading from=$&read_from to=$&first
    meas tran level_{$ghz}ghz avg reading from=$&signal_from to=$&read_at
    let signal = level_{$ghz}ghz - zero_{$ghz}ghz
    echo "signal_{$ghz}ghz = $&signal"
    let supply_from = first
    let supply_to = first + segment
    meas tran supply_{$ghz}ghz avg i(vsup) from=$&supply_from to=$&supply_to
    let supply = -1000 * supply_{$ghz}ghz
    if supply > supply_max
        let supply_max = supply
    end
    if $ghz = 4
        let supply_from = first + segment
        let supply_to = first + 2 * segment
        meas tran supply_top avg i(vsup) from=$&supply_from to=$&supply_to
        let supply = -1000 * supply_top
        echo "supply_40mv_ma = $&supply"
        if supply > supply_max
            let supply_max = supply
        end
    end
    let vce = vector(10)
    let vce[0] = vecmax(v(xdut.lon) - v(xdut.xsplitter.lo_e1))
    let vce[1] = vecmax(v(xdut.lop) - v(xdut.xsplitter.lo_e2))
    let vce[2] = vecmax(v(xdut.rfn) - v(xdut.xsplitter.rf_e1))
    let vce[3] = vecmax(v(xdut.rfp) - v(xdut.xsplitter.rf_e2))
    let vce[4] = vecmax(v(xdut.mixp) - v(xdut.xmixer.quad_ep))
    let vce[5] = vecmax(v(xdut.mixn) - v(xdut.xmixer.quad_ep))
    let vce[6] = vecmax(v(xdut.mixp) - v(xdut.xmixer.quad_en))
    let vce[7] = vecmax(v(xdut.mixn) - v(xdut.xmixer.quad_en))
    let vce[8] = vecmax(v(xdut.xmixer.quad_ep) - v(xdut.xmixer.rf_ep))
    let vce[9] = vecmax(v(xdut.xmixer.quad_en) - v(xdut.xmixer.rf_en))
    if vecmax(vce) > vce_max
        let vce_max = vecmax(vce)
    end
end
echo "supply_ma = $&supply_max"
echo "vce_max_v = $&vce_max"
rusage all
quit
.endc

.end
