* eupnea_drive, extracted by Magic (cut down to its summing-node capacitors)
.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd
X0 outm xcore_vo1p vddo vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.75
Cw0 vip vss 1.2e-14
Cw1 vim vss 11.5f
Cw2 vim vip 2f
Cw3 outp vip 0.0005p
Cw4 vdd
+ vim 3e-16
Cw5 outp outm 4e-15
.ends
