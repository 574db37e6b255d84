* Sixteen steps of recover at {freq}, and 2 A2 held below 3 GHz

* Step length from the settling study: the reading is within 0.05 % of a
* 2 A2 step after 115 ns at slow_hot and after 85 ns at typical and
* fast_cold. The deck sees the corner only through its supply.
.param segment={vdd < 3.1 ? 115n : 85n}

* Below 3 GHz the time step is 40 ps, the same points a period as 20 ps at
* 4 GHz, and the run ends with 2 A2 held for the settling figures.
.param tstep={freq < 3e9 ? 40p : 20p}
.param long={freq < 3e9 ? 1 : 0}
.param stop={16*segment + long*hold}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vtone tone 0 {freq}

* path 1
vamp amp 0 pwl(0 0
+ {10p} {a1} {segment} {a1}
+ {segment+10p} {a2} {2*segment} {a2}
+ {2*segment+10p} {gain_low*a1} {3*segment} {gain_low*a1}
+ {3*segment+10p} {gain_low*a2} {4*segment} {gain_low*a2}
+ {4*segment+10p} {gain_high*a1} {5*segment} {gain_high*a1}
+ {5*segment+10p} {gain_high*a2} {6*segment} {gain_high*a2}
+ {6*segment+10p} 0 {8*segment} 0
+ {8*segment+10p} {first_gain*a1} {9*segment} {first_gain*a1}
+ {9*segment+10p} {first_gain*a2} {10*segment} {first_gain*a2}
+ {10*segment+10p} {first_gain*a1} {11*segment} {first_gain*a1}
+ {11*segment+10p} {first_gain*a2} {12*segment} {first_gain*a2}
+ {12*segment+10p} {first_gain*a1} {13*segment} {first_gain*a1}
+ {13*segment+10p} {first_gain*a2} {14*segment} {first_gain*a2}
+ {14*segment+10p} {first_gain*a1} {15*segment} {first_gain*a1}
+ {15*segment+10p} {first_gain*a2} {16*segment} {first_gain*a2}
+ {16*segment+10p} {2*a2} {16*segment+hold} {2*a2})

* path 2, alone and then with path 1
vsecond second 0 pwl(0 0 {6*segment} 0
+ {6*segment+10p} {second_gain*a1} {7*segment} {second_gain*a1}
+ {7*segment+10p} {second_gain*a2} {8*segment} {second_gain*a2}
+ {8*segment+10p} {second_gain*a1} {9*segment} {second_gain*a1}
+ {9*segment+10p} {second_gain*a2} {10*segment} {second_gain*a2}
+ {10*segment+10p} {second_gain*a1} {11*segment} {second_gain*a1}
+ {11*segment+10p} {second_gain*a2} {12*segment} {second_gain*a2}
+ {12*segment+10p} {second_gain*a1} {13*segment} {second_gain*a1}
+ {13*segment+10p} {second_gain*a2} {14*segment} {second_gain*a2}
+ {14*segment+10p} 0 {16*segment+hold} 0)

* phase of path 2 ahead of path 1, in degrees
vshift shift 0 pwl(0 {phase_low} {10*segment} {phase_low}
+ {10*segment+10p} {phase_mid} {12*segment} {phase_mid}
+ {12*segment+10p} {phase_high} {16*segment+hold} {phase_high})

.include "$ROOT/benches/recover_drive.inc"
.include "$ROOT/benches/detector.inc"
