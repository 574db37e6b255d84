active splitter: copy gains, phase match and HBT headroom at one frequency

.include "$ROOT/benches/sizes.inc"
.param freq=4e9
.include "$ROOT/benches/splitter_drive.inc"

xdut inp inn lop lon rfp rfn tail_lo tail_rf vdd 0 splitter

.tran {0.005/freq} {8/freq}
.option acct

* Gain and phase come from the fundamental of the transient, not from an AC
* run, because ngspice in batch mode drops the AC measures of a deck that
* also holds a transient.
.meas tran in_s integ par('(v(inp)-v(inn))*v(sine)') from={2/freq} to={8/freq}
.meas tran in_c integ par('(v(inp)-v(inn))*v(cosine)') from={2/freq} to={8/freq}
.meas tran lo_s integ par('(v(lop)-v(lon))*v(sine)') from={2/freq} to={8/freq}
.meas tran lo_c integ par('(v(lop)-v(lon))*v(cosine)') from={2/freq} to={8/freq}
.meas tran rf_s integ par('(v(rfp)-v(rfn))*v(sine)') from={2/freq} to={8/freq}
.meas tran rf_c integ par('(v(rfp)-v(rfn))*v(cosine)') from={2/freq} to={8/freq}
.meas tran lo_gain param='sqrt((lo_s*lo_s+lo_c*lo_c)/(in_s*in_s+in_c*in_c))'
.meas tran rf_gain param='sqrt((rf_s*rf_s+rf_c*rf_c)/(in_s*in_s+in_c*in_c))'
.meas tran phase_diff_deg param='acos((lo_s*rf_s+lo_c*rf_c)/sqrt((lo_s*lo_s+lo_c*lo_c)*(rf_s*rf_s+rf_c*rf_c)))*180/3.14159265358979'

* collector-emitter voltage of every HBT
.meas tran vce_a1 max par('v(lon)-v(xdut.lo_e1)')
.meas tran vce_a2 max par('v(lop)-v(xdut.lo_e2)')
.meas tran vce_b1 max par('v(rfn)-v(xdut.rf_e1)')
.meas tran vce_b2 max par('v(rfp)-v(xdut.rf_e2)')
.meas tran vce_max_v param='max(max(vce_a1,vce_a2),max(vce_b1,vce_b2))'

.end
