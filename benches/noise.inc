* Noise bench chain: trimmed, with the four signal levels of the readings
.include "$ROOT/benches/sizes.inc"
* The extracted buffer needs segments of 60 ns: with
* 30 ns the differences read about 25 % high at typical, and with 100 ns
* 2 to 3 % higher than with 60 ns, so the sigmas err that much high.
.param freq=4e9 first=60n segment=60n window=5n
.csparam stop={first+3*segment}

* The AC value only gives .noise an input source. The readings use the
* output noise alone.
vamp amp 0 pwl(0 {0.5*a1} {first} {0.5*a1} {first+10p} {0.5*a2} {first+segment} {0.5*a2}
+ {first+segment+10p} {a1} {first+2*segment} {a1} {first+2*segment+10p} {a2} {first+3*segment} {a2}) ac 1
.include "$ROOT/benches/chain.inc"

.include "$ROOT/benches/trim_search.inc"

* step readings over whole carrier periods at the end of each segment
.meas tran step_half_a1 avg par('v(drvp)-v(drvn)') from={first-window} to={first}
.meas tran step_half_a2 avg par('v(drvp)-v(drvn)') from={first+segment-window} to={first+segment}
.meas tran step_a1 avg par('v(drvp)-v(drvn)') from={first+2*segment-window} to={first+2*segment}
.meas tran step_a2 avg par('v(drvp)-v(drvn)') from={first+3*segment-window} to={first+3*segment}
.meas tran half_difference_mv param='1000*(step_half_a2-step_half_a1)'
.meas tran unit_difference_mv param='1000*(step_a2-step_a1)'
.meas tran supply_ma avg par('-1000*i(vsup)') from={first-window} to={first}
