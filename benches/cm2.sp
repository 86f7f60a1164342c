* Eupnea-drive output common-mode loop: Tian probe in vcmfb
.include cells.spice
.include leaves.spice
.include supplies.spice

.param vdd=1.8
.param vicm=0.9
.param tian=1

* core composed from its leaves, probe between the OTA output and the load gates
x1 vdd 0 vip vim vo1p vo1m vo1p vo1m vbn vbp pdb lpb ed_stage1
x2 vdd vddo 0 vo1p vo1m outp outm vcmfb ed_stage2
x3 vdd 0 outp outm vocm vbn xc pd vbp ed_cmfb
vtian xc vcmfb dc 0 ac {tian}
itian 0 xc dc 0 ac {1-tian}

xbias vdd 0 ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm 0 ed_rnet
vsp sp 0 {vicm}
vsm sm 0 {vicm}
rsp sp inp 50
rsm sm inm 50
cl1 outp 0 2p
cl2 outm 0 2p

.control
set num_threads=1
ac dec 20 1 10g
set tian_run = $curplot
alterparam tian=0
reset
ac dec 20 1 10g
let tian_a = {$tian_run}.v(xc)
let tian_b = {$tian_run}.i(vtian)
let tian_c = v(xc)
let tian_d = i(vtian)
wrdata cm2.txt tian_a tian_b tian_c tian_d
.endc
.end
