* Detector bench frame: trim pins, the 100 ohm AC-coupled source, the
* detector and the ADC load. The deck drives sourcep and sourcen, and
* supplies vdd and en.

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

rsourcep sourcep couplep 50
rsourcen sourcen couplen 50
csourcep couplep rfinp 100p
csourcen couplen rfinn 100p

xdut vdd 0 rfinp rfinn outp outn en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 detector
cadcp outp 0 {adc_load}
cadcn outn 0 {adc_load}

* the trim search reads the drivers at the top level
bdrvp drvp 0 v = v(xdut.drvp)
bdrvn drvn 0 v = v(xdut.drvn)
