* Input at rest, and the currents, offset and output common mode that idle and lp_open print

vsp sp 0 {vicm}
vsm sm 0 {vicm}

* currents from a transient, not from an operating point
* The print step also caps the time step. 50 ns is enough at rest, because ngspice
* still shortens the step wherever a node moves.
.save i(vdd) i(vddo) i(vbsupply) i(vbias) v(outp) v(outm) v(xdut.vip) v(xdut.vim)
.tran 50n 4u
.meas tran idd_a avg i(vdd) from=3.5u to=4u
.meas tran iddo_a avg i(vddo) from=3.5u to=4u
.meas tran source_a avg i(vbsupply) from=3.5u to=4u
.meas tran pin_a avg i(vbias) from=3.5u to=4u
.meas tran vocp avg v(outp) from=3.5u to=4u
.meas tran vocn avg v(outm) from=3.5u to=4u
.meas tran vinp avg v(xdut.vip) from=3.5u to=4u
.meas tran vinm avg v(xdut.vim) from=3.5u to=4u
* the IP's supply pins and the bias current it draws, less the bias source's own reference branch
.meas tran idd_ma param='(pin_a - source_a - idd_a - iddo_a)*1e3'
.meas tran iq_ua param='-iddo_a*1e6'
.meas tran vos_mv param='(vinm - vinp)*1e3'
.meas tran vocm_err_mv param='((vocp + vocn)/2 - 0.9)*1e3'
