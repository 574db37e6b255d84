* fog-gauge size from spec/detector.toml and char/npn13g2_ft.csv, do not edit

.subckt detector vdd vss rfinp rfinn outp outn en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

xbias vdd vss en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower bias
xtermination rfinp rfinn vcm vss termination
xsplitter rfinp rfinn lop lon rfp rfn tail_lo tail_rf vdd vss splitter
xcoupling lop lon rfp rfn mlop mlon mrfp mrfn vquad vlower vss coupling
xmixer mixp mixn mlop mlon mrfp mrfn tail_mix vss mixer_core
xfilter vdd vss mixp mixn filtp filtn filter
xbuffer vdd vss en tail_buf filtp filtn drvp drvn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 buffer

.ends detector
