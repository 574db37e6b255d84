startup: the whole detector from a cold supply, then both EN edges

* no input, trim code 0
.include "$ROOT/benches/sizes.inc"
.param ramp=1u
.param t_fall={ramp+5u} t_rise={ramp+10u} t_end={ramp+15u}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
ven en 0 pwl(0 0 {ramp} {vdd} {t_fall} {vdd} {t_fall+10n} 0 {t_rise} 0 {t_rise+10n} {vdd})
vsourcep sourcep 0 0
vsourcen sourcen 0 0
.include "$ROOT/benches/detector.inc"
.include "$ROOT/benches/detector_vce.inc"

* With EN low the tails are off and the HBT emitters float, which stalls
* the trapezoidal integrator on the edges, so the bench uses gear with a
* tighter relative tolerance. Both slow_hot runs stop at the rising EN edge
* (time step too small in a quad npn13G2) with gmin at 1e-10 S and reach
* their end at 1e-9 S, where the other four runs read their supply current
* within 0.002 % and vce_max_v within 0.6 mV of their values at 1e-10 S
* (runs of 2026-12-25). KLU runs the bench about seven times as fast as the sparse
* solver (114 against 844 CPU s on 2026-12-24).
.option method=gear reltol=1e-4 gmin=1e-9 klu

* A 50 ns print step keeps the 100 us ramp short of a long run.
.tran 50n {t_end}
.option acct

.meas tran supply_ma avg par('-1000*i(vsup)') from={t_end-1u} to={t_end}
.meas tran start_s when par('-i(vsup)')=1m rise=1
.meas tran restart_s when par('-i(vsup)')=1m rise=2
.meas tran start_us param='start_s*1e6'
.meas tran restart_us param='(restart_s-t_rise)*1e6'

.end
