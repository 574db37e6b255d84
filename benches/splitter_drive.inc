* Drive, tails and loads of the splitter benches
*
* Each output carries 50 fF for the coupling network and the mixer bases
* that the copy drives. The extracted mixer core measures 28 to 33 fF a side
* at its LO bases and 9 to 11 fF at its RF bases (mixer_core_input bench,
* signoff run of 2026-12-22), and the core_lo_input and core_rf_input rows
* hold both under 40 fF, which leaves 10 fF for the coupling network.
.param vcm={vdd-0.5} amp=40m

vsup vdd 0 {vdd}
vinp inp 0 dc {vcm} sin({vcm} {amp/2} {freq})
vinn inn 0 dc {vcm} sin({vcm} {-amp/2} {freq})
itail_lo tail_lo 0 {splitter_lo_itail}
itail_rf tail_rf 0 {splitter_rf_itail}
clop lop 0 {splitter_cload}
clon lon 0 {splitter_cload}
crfp rfp 0 {splitter_cload}
crfn rfn 0 {splitter_cload}

* The ideal tails leave the operating point hard to find at slow_hot, so the
* tail nodes start near their expected voltages.
.nodeset v(tail_lo)={vdd-1.6} v(tail_rf)={vdd-1.4}

* references for the fundamental
vsine sine 0 sin(0 1 {freq})
vcosine cosine 0 sin(0 1 {freq} 0 0 90)
