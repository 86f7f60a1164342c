* Eupnea-drive power-down current: pd high, supply pins and bias pin read apart
.include cells.spice
.include dut.spice

.param vdd=1.8
.param vicm=0.9

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vocm vocm 0 0.9
iref nref 0 20u
.include bias_source.spice

* pd high from the system's logic, and a static input for -0.4 V out
vpd pdin 0 {vdd}
rpd pdin pd 1k
.include lp_pin.spice
vsp sp 0 {vicm+0.05}
vsm sm 0 {vicm-0.05}

* leakage currents from a transient, not from an operating point
.save i(vdd) i(vddo) i(vbsupply) i(vbias) v(outp) v(outm)
.tran 10n 1u
.meas tran idd_a avg i(vdd) from=0.5u to=1u
.meas tran iddo_a avg i(vddo) from=0.5u to=1u
.meas tran source_a avg i(vbsupply) from=0.5u to=1u
.meas tran pin_a avg i(vbias) from=0.5u to=1u
.meas tran outp_v avg v(outp) from=0.5u to=1u
.meas tran outm_v avg v(outm) from=0.5u to=1u
.meas tran vdd_pd_ua param='-(idd_a + source_a)*1e6'
.meas tran vddo_pd_ua param='-iddo_a*1e6'
.meas tran ibias_pd_ua param='pin_a*1e6'
.meas tran pd_ua param='(pin_a - source_a - idd_a - iddo_a)*1e6'
.end
