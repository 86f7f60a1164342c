* Eupnea-drive idle with the lp pin left open: the currents must be those of the normal mode
.include cells.spice
.include rails.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.include rest.spice

* nothing drives lp
.save v(lp)
.meas tran lp_v avg v(lp) from=3.5u to=4u
.end
