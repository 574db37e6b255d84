* stand-ins for the filter and the buffer: 500 ohm loads, so the buffer's
* input is 1000 ohm times i(isignal), and a reading of
* -gain x + bow x^2 + sign x unit x (TRIM<4:0> + (32 + extra) x segments)
* at the drivers, with x = v(inp) - v(inn) and a pin high above half the
* supply, where sign is +1, or -negative with TRIM<7> high. The segments
* count TRIM<6:5> as the buffer decodes them.
.param ideal_gain=110 ideal_bow=40 ideal_unit=0.08 ideal_extra=0.375 ideal_negative=1
.func high(volts) {u(volts - vdd/2)}

.subckt filter vdd vss inp inn outp outn
rloadp vdd inp 500
rloadn vdd inn 500
rwirep inp outp 100
rwiren inn outn 100
.ends filter

.subckt buffer vdd vss en tail_buf inp inn drvp drvn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
vtail tail_buf vss 0.5
bdrvp drvp vss v = -{ideal_gain} * v(inp, inn) + {ideal_bow} * v(inp, inn)^2
+ + (1 - (1 + {ideal_negative}) * high(v(trim7))) * {ideal_unit} * (high(v(trim0)) + 2 * high(v(trim1))
+ + 4 * high(v(trim2)) + 8 * high(v(trim3)) + 16 * high(v(trim4))
+ + (32 + {ideal_extra}) * (high(v(trim5)) + 2 * high(v(trim6))))
vdrvn drvn vss 0
routp drvp outp 10k
routn drvn outn 10k
.ends buffer
