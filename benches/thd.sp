* Eupnea-drive THD at 1.2 Vppd out and 100 kHz
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.param vpeak=0.07625

* 0.305 Vppd at the source
vsp sp 0 sin({vicm} {vpeak} 100k)
vsm sm 0 sin({vicm} {-vpeak} 100k)

.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.tran 10n 40u

.control
set num_threads=1
save v(outp) v(outm)
run
let vout = v(outp) - v(outm)
wrdata thd.txt vout
.endc
.end
