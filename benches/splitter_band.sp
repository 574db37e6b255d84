active splitter across the band: copy gains and their product at the five flatness frequencies

* post step benches/flatness.tcl
.include "$ROOT/benches/sizes.inc"
.param freq=4e9
.include "$ROOT/benches/splitter_drive.inc"

xdut inp inn lop lon rfp rfn tail_lo tail_rf vdd 0 splitter

.control
foreach ghz 2 3 4 5 6
    let hz = $ghz * 1e9
    alterparam freq = $&hz
    reset
    let start = 2 / hz
    let stop = 8 / hz
    let step = 0.005 / hz
    tran $&step $&stop

    * fundamental of input and copies, over six whole periods
    let in_sine = (v(inp) - v(inn)) * v(sine)
    let in_cosine = (v(inp) - v(inn)) * v(cosine)
    let lo_sine = (v(lop) - v(lon)) * v(sine)
    let lo_cosine = (v(lop) - v(lon)) * v(cosine)
    let rf_sine = (v(rfp) - v(rfn)) * v(sine)
    let rf_cosine = (v(rfp) - v(rfn)) * v(cosine)
    meas tran in_s_{$ghz}ghz integ in_sine from=$&start to=$&stop
    meas tran in_c_{$ghz}ghz integ in_cosine from=$&start to=$&stop
    meas tran lo_s_{$ghz}ghz integ lo_sine from=$&start to=$&stop
    meas tran lo_c_{$ghz}ghz integ lo_cosine from=$&start to=$&stop
    meas tran rf_s_{$ghz}ghz integ rf_sine from=$&start to=$&stop
    meas tran rf_c_{$ghz}ghz integ rf_cosine from=$&start to=$&stop

    let input = in_s_{$ghz}ghz^2 + in_c_{$ghz}ghz^2
    let lo_gain = sqrt((lo_s_{$ghz}ghz^2 + lo_c_{$ghz}ghz^2) / input)
    let rf_gain = sqrt((rf_s_{$ghz}ghz^2 + rf_c_{$ghz}ghz^2) / input)
    let product = (lo_s_{$ghz}ghz * rf_s_{$ghz}ghz + lo_c_{$ghz}ghz * rf_c_{$ghz}ghz) / input
    let cross = (lo_c_{$ghz}ghz * rf_s_{$ghz}ghz - lo_s_{$ghz}ghz * rf_c_{$ghz}ghz) / input

    * ngspice has no acos, and atan of the ratio holds while the product is
    * positive, which the flatness step demands
    let phase = 180 / pi * atan(abs(cross) / product)
    echo "lo_gain_{$ghz}ghz = $&lo_gain"
    echo "rf_gain_{$ghz}ghz = $&rf_gain"
    echo "phase_diff_deg_{$ghz}ghz = $&phase"
    echo "copy_product_{$ghz}ghz = $&product"
end
rusage all
.endc

.end
