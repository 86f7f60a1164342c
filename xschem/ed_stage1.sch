v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First stage: lvt pair, cascodes, fixed loads and replica bleed} 0 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vip}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vim}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vo1p}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vo1m}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vmcp}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vmcm}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vbp}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=pdb}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=lpb}
T {loads, I0/2 each: 4 bias units, L 1 for ro} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M3 W=80 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 lab=vo1m}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M4 W=80 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=vo1p}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l8 lab=vdd}
T {cascodes, W of the pair at L 0.35} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=M1c W=64 L=0.35 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 lab=vo1m}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 lab=vcn}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=d1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -280 0 0 {name=M2c W=64 L=0.35 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l13 lab=vo1p}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l14 lab=vcn}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=d2}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l16 lab=vss}
T {pair, gm/Id near 19 at I0/2, wide for headroom} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M1 W=64 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l17 lab=d1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l18 lab=vip}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 0 {name=M2 W=64 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l21 lab=d2}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l22 lab=vim}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l24 lab=vss}
T {oversized tail, I0 + 2 Ix + the cascode bias: 18 bias units} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M0 W=288 L=2 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 120 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 150 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l28 lab=vss}
T {replica bleed: M11 finger and length, 1:4, wide for vo1 headroom} 600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -280 0 0 {name=MC1 W=50 L=0.85 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l30 lab=vmcp}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -280 0 0 {name=MC2 W=50 L=0.85 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l34 lab=vmcm}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l36 lab=vdd}
T {cascode bias: one bias unit through a regular-Vt diode on the tail, so vcn follows the input common mode} 1200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=M5 W=20 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l43 lab=vcn}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=M6a W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l47 lab=vcn}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l48 lab=vcn}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l50 lab=vss}
T {second half of the diode, opened in lp so the diode keeps its current density; the switch sits on the tail for overdrive} 1200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M6b W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l61 lab=vcn}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l63 lab=ncs}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=MLS W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l65 lab=ncs}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l66 lab=lpb}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l68 lab=vss}
T {vo1 pull-ups for power-down, small because they load vo1} 1500 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MU1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l53 lab=vo1p}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l54 lab=pdb}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -280 0 0 {name=MU2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l57 lab=vo1m}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l58 lab=pdb}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l60 lab=vdd}
T {wire load estimates, from the extracted core} 600 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 40 0 0 {name=Cw1 m=1 value=140f}
C {devices/lab_pin.sym} 600 10 0 0 {name=l37 lab=vo1p}
C {devices/lab_pin.sym} 600 70 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 760 40 0 0 {name=Cw2 m=1 value=140f}
C {devices/lab_pin.sym} 760 10 0 0 {name=l39 lab=vo1m}
C {devices/lab_pin.sym} 760 70 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 920 40 0 0 {name=Cw3 m=1 value=170f}
C {devices/lab_pin.sym} 920 10 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 920 70 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1080 40 0 0 {name=Cw4 m=1 value=55f}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l51 lab=vcn}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l52 lab=vss}
