noise: chain output noise at the trim code, and the signal levels of path gains 1 and 0.5

* post step benches/noise.tcl
.include "$ROOT/benches/noise.inc"

* ngspice in batch mode drops the measures of a .noise line in a deck that
* also holds a transient, so both analyses run from here. ngspice runs no
* .noise under KLU, so the noise takes the sparse solver. Without the quit,
* batch mode would evaluate the transient measures a second time and fail.
.control
option sparse
noise v(outp,outn) vamp dec 20 10 10e9
setplot noise1
wrdata noise_density onoise_spectrum
option klu
tran 20p $&stop
rusage all
quit
.endc

.end
