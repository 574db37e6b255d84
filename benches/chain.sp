chain: bias, splitter, mixer core, filter and buffer, trimmed, at zero and 2 A2

* readings ahead of the output poles
.include "$ROOT/benches/sizes.inc"
.param freq=4e9 first=10n segment=60n window=5n

vamp amp 0 pwl(0 0 {first} 0 {first+10p} {2*a2} {first+segment} {2*a2})
.include "$ROOT/benches/chain.inc"

.include "$ROOT/benches/trim_search.inc"

.tran 20p {first+segment}
.option acct

* step readings over whole carrier periods at the end of each segment
.meas tran step_zero avg par('v(drvp)-v(drvn)') from={first-window} to={first}
.meas tran step_top avg par('v(drvp)-v(drvn)') from={first+segment-window} to={first+segment}
.meas tran span_v param='step_top-step_zero'
.meas tran input_offset_mv avg par('1000*(v(filtp)-v(filtn))') from={first-window} to={first}

* largest reading at the drivers and at the outputs
.meas tran drive_high max par('v(drvp)-v(drvn)')
.meas tran drive_low min par('v(drvp)-v(drvn)')
.meas tran output_high max par('v(outp)-v(outn)')
.meas tran output_low min par('v(outp)-v(outn)')
.meas tran max_output_v param='max(max(abs(drive_high),abs(drive_low)),max(abs(output_high),abs(output_low)))'
.meas tran common_mode_v avg par('(v(outp)+v(outn))/2') from={first+segment-window} to={first+segment}
.meas tran supply_ma avg par('-1000*i(vsup)') from={first-window} to={first}

.end
