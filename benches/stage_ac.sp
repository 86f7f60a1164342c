* Eupnea-drive stage gains: loaded gain of each stage and gm, gds of the main devices, closed loop at 1 Hz
.include cells.spice
.include leaves.spice
.include supplies.spice

.param vdd=1.8
.param vicm=0.9

* core composed from its leaves, replica bleed gates tied to the first-stage outputs
x1 vdd 0 vip vim vo1p vo1m vo1p vo1m vbn vbp pdb lpb ed_stage1
x2 vdd vddo 0 vo1p vo1m outp outm vcmfb ed_stage2
x3 vdd 0 outp outm vocm vbn vcmfb pd vbp ed_cmfb

xbias vdd 0 ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm 0 ed_rnet
vsp sp 0 dc {vicm} ac 0.5
vsm sm 0 dc {vicm} ac -0.5
rsp sp inp 50
rsm sm inm 50
cl1 outp 0 2p
cl2 outm 0 2p

.control
set num_threads=1
ac lin 1 1 1

* stage gains
let stage1_db = db(v(vo1p,vo1m)/v(vip,vim))
let stage2_db = db(v(outp,outm)/v(vo1p,vo1m))
print stage1_db stage2_db

* operating point of the main devices, in uS
let m1_gm_us = 1e6*@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let m1_gds_us = 1e6*@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let m1c_gm_us = 1e6*@m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm]
let m1c_gds_us = 1e6*@m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[gds]
let m3_gm_us = 1e6*@m.x1.xm3.msky130_fd_pr__pfet_01v8[gm]
let m3_gds_us = 1e6*@m.x1.xm3.msky130_fd_pr__pfet_01v8[gds]
let mc1_gm_us = 1e6*@m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[gm]
let mc1_gds_us = 1e6*@m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[gds]
let m11_gm_us = 1e6*@m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[gm]
let m11_gds_us = 1e6*@m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[gds]
let m12_gm_us = 1e6*@m.x2.xm12.msky130_fd_pr__nfet_01v8[gm]
let m12_gds_us = 1e6*@m.x2.xm12.msky130_fd_pr__nfet_01v8[gds]
print m1_gm_us m1_gds_us m1c_gm_us m1c_gds_us m3_gm_us m3_gds_us mc1_gm_us mc1_gds_us
print m11_gm_us m11_gds_us m12_gm_us m12_gds_us
.endc
.end
