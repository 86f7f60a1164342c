* Eupnea-drive slew rate: the core open loop, overdriven both ways, loaded as in the amplifier
.include cells.spice
.include supplies.spice

.param vdd=1.8
.param vicm=0.9
.param vdrive=0.4
.param rsource=50
.param cload=2p

* amplifier inputs driven through 50 Ohm, so the loop is open; the network still loads the outputs
xcore vdd vddo 0 vip vim outp outm vocm vbn vbp pd pdb lpb ed_core
xbias vdd 0 ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm 0 ed_rnet
vsp sp 0 {vicm}
vsm sm 0 {vicm}
rsp sp inp {rsource}
rsm sm inm {rsource}
vdp dp 0 pwl(0 {vicm} 5n {vicm} 6n {vicm-vdrive/2} 100n {vicm-vdrive/2} 101n {vicm+vdrive/2} 200n {vicm+vdrive/2} 201n {vicm-vdrive/2})
vdm dm 0 pwl(0 {vicm} 5n {vicm} 6n {vicm+vdrive/2} 100n {vicm+vdrive/2} 101n {vicm-vdrive/2} 200n {vicm-vdrive/2} 201n {vicm+vdrive/2})
rdp dp vip 50
rdm dm vim 50
cl1 outp 0 {cload}
cl2 outm 0 {cload}

* The print step also caps the time step. 0.1 ns resolves the slew rate to about 0.1%.
.tran 0.1n 300n

.control
set num_threads=1
save v(outp) v(outm)
run
let vout = v(outp) - v(outm)
meas tran rise_lo when vout=-0.3 rise=1 from=100n
meas tran rise_hi when vout=0.3 rise=1 from=100n
meas tran fall_hi when vout=0.3 fall=1 from=200n
meas tran fall_lo when vout=-0.3 fall=1 from=200n
let slew_rise = 0.6/(rise_hi - rise_lo)/1e6
let slew_fall = 0.6/(fall_lo - fall_hi)/1e6
print slew_rise slew_fall
.endc
.end
