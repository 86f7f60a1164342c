* Eupnea-drive feedback network: Rin and Rf of both sides at the amplifier's common mode
.include cells.spice

.param vdd=1.8
.param vicm=0.9
.param rsource=50
.csparam source_ohm={rsource}

* 10 mV across each resistor, the far ends held at the common mode
xrnet inp inm vip vim outp outm 0 ed_rnet
vinp inp 0 {vicm+0.01}
vinm inm 0 {vicm+0.01}
vvip vip 0 {vicm}
vvim vim 0 {vicm}
voutp outp 0 {vicm+0.01}
voutm outm 0 {vicm+0.01}

* differential gain sees the mean of the two sides
.control
set num_threads=1
op
let rin = -0.005/i(vinp) - 0.005/i(vinm)
let rf = -0.005/i(voutp) - 0.005/i(voutm)
let gain = -rf/(rin + source_ohm)
print rin rf gain
.endc
.end
