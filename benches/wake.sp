* Eupnea-drive wake-up: pd through the supply ramp, after 5 us and after 20 ns, static input for -0.4 V out
.include cells.spice
.include dut.spice

.param vdd=1.8
.param vicm=0.9

* supplies, bias and reference ramp together over the first 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})
iref nref 0 pwl(0 0 1u 20u)
vocm vocm 0 pwl(0 0 1u 0.9)
.include bias_source.spice

* pd high through the ramp until 3 us, again from 4.5 us to 9.5 us, and for 20 ns at 11 us
vpd pdin 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 4.5u 0 4.501u {vdd} 9.5u {vdd} 9.501u 0
+ 11u 0 11.001u {vdd} 11.02u {vdd} 11.021u 0)
rpd pdin pd 1k
.include lp_pin.spice

vsp sp 0 {vicm+0.05}
vsm sm 0 {vicm-0.05}

* The common mode grazes its 5 mV band late in the wake-up at slow, so a step coarser than
* 2 ns moves the wake-up time by tens of ns there.
.tran 2n 12.5u

.control
set num_threads=1
save v(outp) v(outm) v(pd)
run
let vout = v(outp) - v(outm)
let vcm = (v(outp) + v(outm))/2
wrdata wake.txt vout vcm v(pd)
.endc
.end
