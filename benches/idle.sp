* Eupnea-drive idle: supply and output-stage currents, offset, output common mode
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.include rest.spice

* current into the lp pin, which only its pull-down draws
.save i(vlp)
.meas tran lp_a avg i(vlp) from=3.5u to=4u
.meas tran lp_ua param='-lp_a*1e6'
.end
