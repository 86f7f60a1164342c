* Eupnea-drive step: gain and 0.1% settling of a 1.2 Vppd output step, both edges
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.param vstep=0.305

* 0.305 V differential step up at 100 ns and down at 400 ns, 1 ns edges
vsp sp 0 pwl(0 {vicm-vstep/4} 100n {vicm-vstep/4} 101n {vicm+vstep/4} 400n {vicm+vstep/4} 401n {vicm-vstep/4})
vsm sm 0 pwl(0 {vicm+vstep/4} 100n {vicm+vstep/4} 101n {vicm-vstep/4} 400n {vicm-vstep/4} 401n {vicm+vstep/4})

* The print step also caps the time step. 0.25 ns resolves the settling time to about 0.01 ns.
.tran 0.25n 700n

.control
set num_threads=1
save v(outp) v(outm) v(sp) v(sm)
run
let vout = v(outp) - v(outm)
let vsource = v(sp) - v(sm)
wrdata step.txt vout vsource

* output common mode 100 ns after each edge
let vcm = (v(outp) + v(outm))/2
meas tran cm_rise find vcm at=200n
meas tran cm_fall find vcm at=500n
let vocm_err_mv = 1e3*(cm_rise - 0.9)
if abs(cm_fall - 0.9) > abs(cm_rise - 0.9)
  let vocm_err_mv = 1e3*(cm_fall - 0.9)
end
print vocm_err_mv
.endc
.end
