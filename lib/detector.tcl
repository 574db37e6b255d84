# The detector's top cell: every block wired as the plan's ports give it

namespace eval detector {}

proc detector::ports {} {
    return {vdd vss rfinp rfinn outp outn en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0}
}

proc detector::netlist {generator} {
    set trims {trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7}
    set lines [list "* $generator" "" ".subckt detector [join [detector::ports]]" ""]
    lappend lines "xbias vdd vss en tail_lo tail_rf tail_mix tail_buf vcm vquad vlower bias"
    lappend lines "xtermination rfinp rfinn vcm vss termination"
    lappend lines "xsplitter rfinp rfinn lop lon rfp rfn tail_lo tail_rf vdd vss splitter"
    lappend lines "xcoupling lop lon rfp rfn mlop mlon mrfp mrfn vquad vlower vss coupling"
    lappend lines "xmixer mixp mixn mlop mlon mrfp mrfn tail_mix vss mixer_core"
    lappend lines "xfilter vdd vss mixp mixn filtp filtn filter"
    lappend lines "xbuffer vdd vss en tail_buf filtp filtn drvp drvn outp outn [join $trims] buffer"
    lappend lines "" ".ends detector"
    return [join $lines \n]\n
}
