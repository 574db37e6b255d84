splitter small-signal copy product at 4 GHz, a second simulation of the band bench

.include "$ROOT/benches/sizes.inc"
.param freq=4e9
.include "$ROOT/benches/splitter_drive.inc"
vacp inp_ac inp 0 ac 0.5
vacn inn_ac inn 0 ac 0.5 180

xdut inp_ac inn_ac lop lon rfp rfn tail_lo tail_rf vdd 0 splitter

.control
ac lin 1 4e9 4e9
let product = real((v(lop) - v(lon)) * conj(v(rfp) - v(rfn)))
echo "ac_copy_product = $&product"
.endc

.end
