* Eupnea-drive pd asserted in the middle of a 1.2 Vppd output step, and the wake-up after it
.include cells.spice
.include dut.spice

.param vdd=1.8
.param vicm=0.9
.param vstep=0.305

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vocm vocm 0 0.9
iref nref 0 20u
.include bias_source.spice

* step up at 100 ns, pd high at 105 ns while the outputs slew, released at 1.105 us
vsp sp 0 pwl(0 {vicm-vstep/4} 100n {vicm-vstep/4} 101n {vicm+vstep/4})
vsm sm 0 pwl(0 {vicm+vstep/4} 100n {vicm+vstep/4} 101n {vicm-vstep/4})
vpd pdin 0 pwl(0 0 105n 0 106n {vdd} 1.105u {vdd} 1.106u 0)
rpd pdin pd 1k
.include lp_pin.spice

.tran 1n 2.6u

.control
set num_threads=1
save v(outp) v(outm) v(pd)
run
let vout = v(outp) - v(outm)
let vcm = (v(outp) + v(outm))/2
wrdata pd_midstep.txt vout vcm v(pd)

* outputs against the rails over the whole run
let highest_v = vecmax(v(outp))
if vecmax(v(outm)) > highest_v
  let highest_v = vecmax(v(outm))
end
let lowest_v = vecmin(v(outp))
if vecmin(v(outm)) < lowest_v
  let lowest_v = vecmin(v(outm))
end
print highest_v lowest_v
.endc
.end
