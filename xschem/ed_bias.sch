v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: mirrors from the 20 uA bench current, pd and lp inverters, bias switches and the lp branch} 0 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=pdb}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=lp}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=lpb}
T {input diode, 4 units of W 4 L 2} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MB1 W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vbd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=vbd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
T {vbn filter keeps pin noise off the tails} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 120 0 0 {name=RF W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=vbd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 0 120 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 120 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 320 150 0 1 {name=l9 lab=vss}
T {PMOS diode for vbp, fed by one NMOS copy} 300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MB2 W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MB3 W=20 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l17 lab=vdd}
T {pd inverter, L 0.25 keeps its leakage in pA at ff and 125 C} 600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=MIP W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l19 lab=pd}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MIN W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l23 lab=pd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l25 lab=vss}
T {pin switch, lvt: its source sits at VGS(MB1) with 0.7 V of body bias, where a regular-Vt device at slow_cold has under 0.1 V of overdrive and saturates; its leakage at ff, 125 C is about 1.5 nA} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 120 0 0 {name=MSI W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 580 120 0 0 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 620 150 0 1 {name=l28 lab=vbd}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 lab=vss}
T {bias clamps, small and long for pA leakage} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MDN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 580 320 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} 620 350 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 620 320 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MUP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 880 320 0 0 {name=l39 lab=pdb}
C {devices/lab_pin.sym} 920 290 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 920 320 0 1 {name=l41 lab=vdd}
T {wire load estimates} 900 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -80 0 0 {name=Cw1 m=1 value=30f}
C {devices/lab_pin.sym} 900 -110 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l35 lab=vss}
C {devices/capa.sym} 1060 -80 0 0 {name=Cw2 m=1 value=30f}
C {devices/lab_pin.sym} 1060 -110 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l37 lab=vss}
C {devices/capa.sym} 1220 -80 0 0 {name=Cw3 m=1 value=40f}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l43 lab=vss}
C {devices/capa.sym} 1380 -80 0 0 {name=Cw4 m=1 value=40f}
C {devices/lab_pin.sym} 1380 -110 0 0 {name=l44 lab=pd}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l45 lab=vss}
T {lp branch: a unit of MB1 that takes half of ibias, switched at vss for full overdrive and no body bias} 1200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MB1b W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l46 lab=vbd}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l47 lab=vbd}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l48 lab=nlp}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MLP W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l50 lab=nlp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=lp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l53 lab=vss}
T {lp gate for the cascode-diode switch in the core, NOR with pd so that a floating lp draws nothing in power-down} 1500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=MIPD W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l70 lab=nlq}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l71 lab=pd}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MILP W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l54 lab=lpb}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l55 lab=lp}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l56 lab=nlq}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MILN W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l58 lab=lpb}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l59 lab=lp}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=MIND W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l74 lab=lpb}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l75 lab=pd}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l77 lab=vss}
T {weak pull-down, so an open lp pin gives the normal mode: a small copy of MB1, near 0.25 uA, since a device with its gate at vdd would need hundreds of um of channel to stay under 1 uA} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=MLD W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l62 lab=lp}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l65 lab=vss}
C {devices/capa.sym} 1860 -80 0 0 {name=Cw5 m=1 value=20f}
C {devices/lab_pin.sym} 1860 -110 0 0 {name=l66 lab=lp}
C {devices/lab_pin.sym} 1860 -50 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 2020 -80 0 0 {name=Cw6 m=1 value=20f}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l68 lab=lpb}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l69 lab=vss}
