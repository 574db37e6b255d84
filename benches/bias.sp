bias generator: tail currents, bias lines and power-down at the operating point

* tails held at the HBT blocks' voltages, lines unloaded
.param vdd_en={vdd}

vsup vdd 0 {vdd}
ven en 0 {vdd_en}
vtail_lo tail_lo 0 {vdd-1.8}
vtail_rf tail_rf 0 {vdd-1.45}
vtail_mix tail_mix 0 0.5
vtail_buf tail_buf 0 {vdd-1.0}

xdut vdd 0 en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower bias

.control
op
let tail_lo = -1000 * i(vtail_lo)
let tail_rf = -1000 * i(vtail_rf)
let tail_mix = -1000 * i(vtail_mix)
let tail_buf = -1000 * i(vtail_buf)
let own = -1000 * (i(vsup) + i(ven))
let vcm_error = 1000 * (v(vcm) - (v(vdd) - 0.5))
let quad_error = 1000 * (v(vquad) - (v(vdd) - 0.6))
let lower_error = 1000 * (v(vlower) - 0.45 * v(vdd))
echo "tail_lo_ma = $&tail_lo"
echo "tail_rf_ma = $&tail_rf"
echo "tail_mix_ma = $&tail_mix"
echo "tail_buf_ma = $&tail_buf"
echo "supply_ma = $&own"
echo "vcm_v = $&v(vcm)"
echo "vquad_v = $&v(vquad)"
echo "vlower_v = $&v(vlower)"
echo "vcm_error_mv = $&vcm_error"
echo "quad_error_mv = $&quad_error"
echo "lower_error_mv = $&lower_error"

* power-down: every current out of the supply and EN
alter ven dc=0
op
let down = -1e6 * (i(vsup) + i(ven))
echo "power_down_ua = $&down"
rusage all
.endc

.end
