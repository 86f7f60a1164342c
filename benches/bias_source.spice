* The system's bias output: a pfet_01v8 1:1 mirror on vdd, fed by a 20 uA reference into its diode
* vbsupply reads the mirror's own supply current and vbias the current into the ibias pin
vbsupply vdd vbs 0
xbref nref nref vbs vbs sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
xbout bsource nref vbs vbs sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
vbias bsource ibias 0
