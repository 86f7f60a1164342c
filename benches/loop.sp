* Eupnea-drive differential loop gain: Tian probe at both outputs, antisymmetric
.include cells.spice
.include supplies.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.param tian=1
.param rsource=50
.param cload=2p

* amplifier composed from its blocks, probe between the core outputs and the feedback network
xcore vdd vddo 0 vip vim xp xm vocm vbn vbp pd pdb lpb ed_core
xbias vdd 0 ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm 0 ed_rnet
vtianp xp outp dc 0 ac {tian}
itianp 0 xp dc 0 ac {1-tian}
vtianm xm outm dc 0 ac {-tian}
itianm 0 xm dc 0 ac {tian-1}

vsp sp 0 {vicm}
vsm sm 0 {vicm}
rsp sp inp {rsource}
rsm sm inm {rsource}
cl1 outp 0 {cload}
cl2 outm 0 {cload}

.control
set num_threads=1
ac dec 20 1 10g
set tian_run = $curplot
alterparam tian=0
reset
ac dec 20 1 10g
let tian_a = ({$tian_run}.v(xp) - {$tian_run}.v(xm))/2
let tian_b = ({$tian_run}.i(vtianp) - {$tian_run}.i(vtianm))/2
let tian_c = (v(xp) - v(xm))/2
let tian_d = (i(vtianp) - i(vtianm))/2
wrdata loop.txt tian_a tian_b tian_c tian_d
.endc
.end
