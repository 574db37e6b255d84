* collector-emitter voltage of every HBT of the detector over the whole run
.meas tran vce_a1 max par('v(xdut.lon)-v(xdut.xsplitter.lo_e1)')
.meas tran vce_a2 max par('v(xdut.lop)-v(xdut.xsplitter.lo_e2)')
.meas tran vce_b1 max par('v(xdut.rfn)-v(xdut.xsplitter.rf_e1)')
.meas tran vce_b2 max par('v(xdut.rfp)-v(xdut.xsplitter.rf_e2)')
.meas tran vce_q1 max par('v(xdut.mixp)-v(xdut.xmixer.quad_ep)')
.meas tran vce_q2 max par('v(xdut.mixn)-v(xdut.xmixer.quad_ep)')
.meas tran vce_q3 max par('v(xdut.mixp)-v(xdut.xmixer.quad_en)')
.meas tran vce_q4 max par('v(xdut.mixn)-v(xdut.xmixer.quad_en)')
.meas tran vce_q5 max par('v(xdut.xmixer.quad_ep)-v(xdut.xmixer.rf_ep)')
.meas tran vce_q6 max par('v(xdut.xmixer.quad_en)-v(xdut.xmixer.rf_en)')
.meas tran vce_splitter param='max(max(vce_a1,vce_a2),max(vce_b1,vce_b2))'
.meas tran vce_mixer param='max(max(max(vce_q1,vce_q2),max(vce_q3,vce_q4)),max(vce_q5,vce_q6))'
.meas tran vce_max_v param='max(vce_splitter,vce_mixer)'
