recover: path gain and phase recovered from sixteen amplitude steps at one frequency

* post step benches/recover.tcl all
.include "$ROOT/benches/sizes.inc"
.param freq=2e9 window=5n hold=2.5u

.include "$ROOT/benches/recover_steps.inc"
.include "$ROOT/benches/detector_vce.inc"
.option reltol=1e-4
.csparam segment={segment}
.csparam window={window}
.csparam tstep={tstep}
.csparam stop={stop}
.csparam long={long}
.csparam hold={hold}
.csparam settle_band={settle_band}

.include "$ROOT/benches/trim_search.inc"

.control
tran $&tstep $&stop
let reading = v(drvp) - v(drvn)
let output = v(outp) - v(outn)

* long step at the drivers and the outputs, against the short step of 2 A2
if long > 0
    meas tran zero_output find output at=0
    let long_from = 16 * segment
    let end_from = stop - window
    let short_from = 6 * segment - window
    let short_to = 6 * segment
    meas tran long_reading avg reading from=$&end_from to=$&stop
    meas tran long_output avg output from=$&end_from to=$&stop
    meas tran short_reading avg reading from=$&short_from to=$&short_to
    meas tran long_zero find reading at=0
    let signal = long_reading - long_zero
    let short_error = 100 * abs(short_reading - long_reading) / abs(signal)
    let agreement = 100 * abs(long_output - long_reading) / abs(signal)
    echo "short_step_error_pct = $&short_error"
    echo "output_agreement_pct = $&agreement"

    * settled once the outputs stay within the band of their end value
    let band = settle_band * abs(long_output - zero_output)
    let away = abs(output - long_output)
    meas tran settled_at when away=$&band cross=last from=$&long_from
    let settle = (settled_at - long_from) * 1e6
    echo "settle_us = $&settle"
end
rusage all
quit
.endc

* zero reading at the operating point, then each step's last 5 ns
.meas tran step_zero find par('v(drvp)-v(drvn)') at=0
.meas tran step_ref_a1 avg par('v(drvp)-v(drvn)') from={segment-window} to={segment}
.meas tran step_ref_a2 avg par('v(drvp)-v(drvn)') from={2*segment-window} to={2*segment}
.meas tran step_half_a1 avg par('v(drvp)-v(drvn)') from={3*segment-window} to={3*segment}
.meas tran step_half_a2 avg par('v(drvp)-v(drvn)') from={4*segment-window} to={4*segment}
.meas tran step_double_a1 avg par('v(drvp)-v(drvn)') from={5*segment-window} to={5*segment}
.meas tran step_double_a2 avg par('v(drvp)-v(drvn)') from={6*segment-window} to={6*segment}
.meas tran step_second_a1 avg par('v(drvp)-v(drvn)') from={7*segment-window} to={7*segment}
.meas tran step_second_a2 avg par('v(drvp)-v(drvn)') from={8*segment-window} to={8*segment}
.meas tran step_low_a1 avg par('v(drvp)-v(drvn)') from={9*segment-window} to={9*segment}
.meas tran step_low_a2 avg par('v(drvp)-v(drvn)') from={10*segment-window} to={10*segment}
.meas tran step_mid_a1 avg par('v(drvp)-v(drvn)') from={11*segment-window} to={11*segment}
.meas tran step_mid_a2 avg par('v(drvp)-v(drvn)') from={12*segment-window} to={12*segment}
.meas tran step_high_a1 avg par('v(drvp)-v(drvn)') from={13*segment-window} to={13*segment}
.meas tran step_high_a2 avg par('v(drvp)-v(drvn)') from={14*segment-window} to={14*segment}
.meas tran step_unit_a1 avg par('v(drvp)-v(drvn)') from={15*segment-window} to={15*segment}
.meas tran step_unit_a2 avg par('v(drvp)-v(drvn)') from={16*segment-window} to={16*segment}
.meas tran span_v param='step_double_a2-step_zero'
.include "$ROOT/benches/recover_output.inc"

.end
