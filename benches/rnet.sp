* Eupnea-drive feedback network: Rin and Rf at the amplifier's common mode
.include cells.spice

.param vdd=1.8
.param vicm=0.9

* 10 mV across each resistor, the far ends held at the common mode
xrnet inp inm vip vim outp outm 0 ed_rnet
vinp inp 0 {vicm+0.01}
vinm inm 0 {vicm}
vvip vip 0 {vicm}
vvim vim 0 {vicm}
voutp outp 0 {vicm+0.01}
voutm outm 0 {vicm}

.control
set num_threads=1
op
let rin = -0.01/i(vinp)
let rf = -0.01/i(voutp)
print rin rf
.endc
.end
