* Eupnea-drive loaded open-loop gain: the closed loop at 1 Hz, output over the amplifier's own input
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9

vsp sp 0 dc {vicm} ac 0.5
vsm sm 0 dc {vicm} ac -0.5

.control
set num_threads=1
ac lin 1 1 1
wrdata aol.txt v(outp,outm) v(xdut.vip,xdut.vim)
.endc
.end
