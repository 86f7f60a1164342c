* Eupnea-drive mode change: lp raised and lowered while the output holds -0.4 V
.include cells.spice
.include rails.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9

* lp from the system's logic: high at 1 us, low again at 3 us, 1 ns edges
vlp lpin 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
rlp lpin lp 1k

vsp sp 0 {vicm+0.05}
vsm sm 0 {vicm-0.05}

.tran 2n 5u

.control
set num_threads=1
save v(outp) v(outm) v(lp)
run
let vout = v(outp) - v(outm)
let vcm = (v(outp) + v(outm))/2
wrdata mode.txt vout vcm v(lp)
.endc
.end
