* largest reading at the drivers and the outputs over the run
.meas tran drive_high max par('v(drvp)-v(drvn)')
.meas tran drive_low min par('v(drvp)-v(drvn)')
.meas tran output_high max par('v(outp)-v(outn)')
.meas tran output_low min par('v(outp)-v(outn)')
.meas tran max_output_v param='max(max(abs(drive_high),abs(drive_low)),max(abs(output_high),abs(output_low)))'
