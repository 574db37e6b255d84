* stand-in for the mixer core: ideal capacitors at the bases, resistors for
* the DC paths. One side of the LO bases sees 20 fF to ground and 5 fF to
* the other side, so 30 fF under a differential drive; the RF side 10 fF.
.subckt mixer_core outp outn lop lon rfp rfn tail vss
clop lop vss 20f
clon lon vss 20f
clolo lop lon 5f
crfp rfp vss 10f
crfn rfn vss 10f
routp outp vss 10k
routn outn vss 10k
rtail tail vss 1k
.ends mixer_core
