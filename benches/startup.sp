* Eupnea-drive power-up: 1 us supply ramp with a static 0.1 V differential input
.include cells.spice
.include dut.spice

.param vdd=1.8
.param vicm=0.9

* supplies, bias and reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})
iref nref 0 pwl(0 0 1u 20u)
vocm vocm 0 pwl(0 0 1u 0.9)
.include bias_source.spice
vpd pdin 0 0
rpd pdin pd 1k
.include lp_pin.spice

vsp sp 0 {vicm+0.05}
vsm sm 0 {vicm-0.05}

.tran 10n 10u

.control
set num_threads=1
save v(outp) v(outm)
run
meas tran outp_final avg v(outp) from=9.5u to=10u
meas tran outm_final avg v(outm) from=9.5u to=10u

* the final state must be the amplifier's: -0.4 V differential and vocm, each within 20 mV
let diff_err = abs(outp_final - outm_final + 0.4)
let cm_err = abs((outp_final + outm_final)/2 - 0.9)
let state_err_mv = 1e3*diff_err
if cm_err > diff_err
  let state_err_mv = 1e3*cm_err
end
print state_err_mv

* time until both outputs stay within 1 mV of their final values
let errp = abs(v(outp) - outp_final)
let errm = abs(v(outm) - outm_final)
meas tran settle_p when errp=1m fall=last
meas tran settle_m when errm=1m fall=last
if state_err_mv < 20
  let time_us = 1e6*settle_p
  if settle_m > settle_p
    let time_us = 1e6*settle_m
  end
  print time_us
else
  echo "startup: outputs did not come up to the amplifier's state, so no start-up time is given"
end
.endc
.end
