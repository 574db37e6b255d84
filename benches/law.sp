law: detector DC output against amplitude at 4 GHz, 2.5 to 48 mV

* post step benches/law.tcl
.include "$ROOT/benches/sizes.inc"
.param first=10n segment=60n window=5n
vsup vdd 0 {vdd}
ven en 0 {vdd}
vtone tone 0 4e9
vamp amp 0 pwl(0 0 {first} 0
+ {first+10p} 2.5m {first+segment} 2.5m
+ {first+segment+10p} 5m {first+2*segment} 5m
+ {first+2*segment+10p} 10m {first+3*segment} 10m
+ {first+3*segment+10p} 15m {first+4*segment} 15m
+ {first+4*segment+10p} 20m {first+5*segment} 20m
+ {first+5*segment+10p} 30m {first+6*segment} 30m
+ {first+6*segment+10p} 40m {first+7*segment} 40m
+ {first+7*segment+10p} 48m {first+8*segment} 48m)
.include "$ROOT/benches/detector_drive.inc"
.include "$ROOT/benches/detector.inc"
.include "$ROOT/benches/detector_vce.inc"
.option reltol=1e-4

.include "$ROOT/benches/trim_search.inc"

.tran 20p {first+8*segment}
.option acct

.meas tran step_zero avg par('v(drvp)-v(drvn)') from={first-window} to={first}
.meas tran step_2500uv avg par('v(drvp)-v(drvn)') from={first+segment-window} to={first+segment}
.meas tran signal_2500uv param='step_2500uv-step_zero'
.meas tran step_5000uv avg par('v(drvp)-v(drvn)') from={first+2*segment-window} to={first+2*segment}
.meas tran signal_5000uv param='step_5000uv-step_zero'
.meas tran step_10000uv avg par('v(drvp)-v(drvn)') from={first+3*segment-window} to={first+3*segment}
.meas tran signal_10000uv param='step_10000uv-step_zero'
.meas tran step_15000uv avg par('v(drvp)-v(drvn)') from={first+4*segment-window} to={first+4*segment}
.meas tran signal_15000uv param='step_15000uv-step_zero'
.meas tran step_20000uv avg par('v(drvp)-v(drvn)') from={first+5*segment-window} to={first+5*segment}
.meas tran signal_20000uv param='step_20000uv-step_zero'
.meas tran step_30000uv avg par('v(drvp)-v(drvn)') from={first+6*segment-window} to={first+6*segment}
.meas tran signal_30000uv param='step_30000uv-step_zero'
.meas tran step_40000uv avg par('v(drvp)-v(drvn)') from={first+7*segment-window} to={first+7*segment}
.meas tran signal_40000uv param='step_40000uv-step_zero'
.meas tran mixer_zero avg par('v(xdut.mixn)-v(xdut.mixp)') from={first-window} to={first}
.meas tran mixer_2500uv avg par('v(xdut.mixn)-v(xdut.mixp)') from={first+segment-window} to={first+segment}
.meas tran mixer_5000uv avg par('v(xdut.mixn)-v(xdut.mixp)') from={first+2*segment-window} to={first+2*segment}
.meas tran mixer_40000uv avg par('v(xdut.mixn)-v(xdut.mixp)') from={first+7*segment-window} to={first+7*segment}
.meas tran conversion_40mv_mv param='1000*(mixer_40000uv-mixer_zero)'
.meas tran conversion_5mv_mv param='1000*(mixer_5000uv-mixer_zero)'
.meas tran conversion_2500uv_mv param='1000*(mixer_2500uv-mixer_zero)'
.meas tran step_48000uv avg par('v(drvp)-v(drvn)') from={first+8*segment-window} to={first+8*segment}
.meas tran signal_48000uv param='step_48000uv-step_zero'

.end
