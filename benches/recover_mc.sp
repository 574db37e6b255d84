recover_mc: path gain recovered from the eight gain steps at one frequency, for mismatch samples

* post step benches/recover.tcl gain
.include "$ROOT/benches/sizes.inc"
.param freq=4e9 window=5n

* step length as in the recover bench
.param segment={vdd < 3.1 ? 115n : 85n}
.param stop={8*segment}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vtone tone 0 {freq}
vamp amp 0 pwl(0 0
+ {10p} {a1} {segment} {a1}
+ {segment+10p} {a2} {2*segment} {a2}
+ {2*segment+10p} {gain_low*a1} {3*segment} {gain_low*a1}
+ {3*segment+10p} {gain_low*a2} {4*segment} {gain_low*a2}
+ {4*segment+10p} {gain_high*a1} {5*segment} {gain_high*a1}
+ {5*segment+10p} {gain_high*a2} {6*segment} {gain_high*a2}
+ {6*segment+10p} {first_gain*a1} {7*segment} {first_gain*a1}
+ {7*segment+10p} {first_gain*a2} {8*segment} {first_gain*a2})
.include "$ROOT/benches/detector_drive.inc"
.include "$ROOT/benches/detector.inc"
.include "$ROOT/benches/detector_vce.inc"
.option reltol=1e-4

.include "$ROOT/benches/trim_search.inc"

.tran 20p {stop}
.option acct

.meas tran step_zero find par('v(drvp)-v(drvn)') at=0
.meas tran step_ref_a1 avg par('v(drvp)-v(drvn)') from={segment-window} to={segment}
.meas tran step_ref_a2 avg par('v(drvp)-v(drvn)') from={2*segment-window} to={2*segment}
.meas tran step_half_a1 avg par('v(drvp)-v(drvn)') from={3*segment-window} to={3*segment}
.meas tran step_half_a2 avg par('v(drvp)-v(drvn)') from={4*segment-window} to={4*segment}
.meas tran step_double_a1 avg par('v(drvp)-v(drvn)') from={5*segment-window} to={5*segment}
.meas tran step_double_a2 avg par('v(drvp)-v(drvn)') from={6*segment-window} to={6*segment}
.meas tran step_unit_a1 avg par('v(drvp)-v(drvn)') from={7*segment-window} to={7*segment}
.meas tran step_unit_a2 avg par('v(drvp)-v(drvn)') from={8*segment-window} to={8*segment}
.meas tran span_v param='step_double_a2-step_zero'
.meas tran input_offset_mv find par('1000*(v(xdut.filtp)-v(xdut.filtn))') at=0
.include "$ROOT/benches/recover_output.inc"

.end
