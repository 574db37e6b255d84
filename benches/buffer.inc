* Buffer bench frame: the buffer on the bias generator's 200 uA sink, its
* inputs through the filter from the mixer loads, and the ADC load. Two
* sinks of half the mixer tail each set the mixer's common mode, and
* isignal draws the differential current, so the buffer's input is
* v(filtp) - v(filtn) = 2 R_L x i(isignal). The deck sets the trim pins
* and steps isignal.

vsup vdd 0 {vdd}
ven en 0 {vdd}
itail tail_buf 0 200u

* mixer collector currents
imixp mixp 0 {mixer_itail/2}
imixn mixn 0 {mixer_itail/2}
isignal mixn mixp 0

xfilter vdd 0 mixp mixn filtp filtn filter
xdut vdd 0 en tail_buf filtp filtn drvp drvn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 buffer
cadcp outp 0 {adc_load}
cadcn outn 0 {adc_load}

* the sparse solver took about 7 ms an iteration on the extracted buffer
.option klu
