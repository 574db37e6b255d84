noise_sources: the noise bench with the output noise of every device, for the split of the sizing

* As benches/noise.sp, with each device's output noise written to
* noise_sources.raw. fog-gauge noise sums it into the part that scales with
* the mixer tail and the rest. Schematic only: extracted cells would write
* every parasitic resistor.
.include "$ROOT/benches/noise.inc"

.control
option sparse
noise v(outp,outn) vamp dec 20 10 10e9 1
setplot noise1
wrdata noise_density onoise_spectrum
set filetype=ascii
write noise_sources.raw
option klu
tran 20p $&stop
quit
.endc

.end
