* Eupnea-drive amplifier core: both stages and both common-mode loops

.subckt ed_core vdd vddo vss vip vim outp outm vocm vbn vbp pd pdb lpb
* replica bleed gates tied to the first-stage outputs here
x1 vdd vss vip vim vo1p vo1m vo1p vo1m vbn vbp pdb lpb ed_stage1
x2 vdd vddo vss vo1p vo1m outp outm vcmfb ed_stage2
x3 vdd vss outp outm vocm vbn vcmfb pd vbp ed_cmfb
.ends
