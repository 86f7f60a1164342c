v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output common-mode loop: resistive detector and cascoded 5T OTA} 0 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=outm}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vocm}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vcmfb}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=pd}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vbp}
T {detector, 100 kOhm each side} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -480 0 0 {name=RCM1 W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l2 lab=vcmd}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -480 0 0 {name=RCM2 W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l4 lab=outm}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=vcmd}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=vss}
T {bypass, 0.4 pF} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -480 0 0 {name=CCM1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l7 lab=vcmd}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l8 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -480 0 0 {name=CCM2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l9 lab=vcmd}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l10 lab=outm}
T {mirror, lvt for headroom at slow_cold, wide enough that its diode leaves the cascode room at sf_hot} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=MA3 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=nd}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l12 lab=nd}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l13 lab=va}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 0 0 {name=MA4 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=vcmfb}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l16 lab=nd}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l17 lab=va}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l18 lab=vdd}
T {pair, detector on the diode side; L 2, since the cascodes now set the gain} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MA1 W=32 L=2 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l19 lab=d1a}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l20 lab=vcmd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l21 lab=ns}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 0 {name=MA2 W=32 L=2 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l23 lab=d2a}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l24 lab=vocm}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l25 lab=ns}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l26 lab=vss}
T {tail, 2 bias units} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MA5 W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l27 lab=ns}
C {devices/lab_pin.sym} -20 120 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 20 150 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l30 lab=vss}
T {zero below the loop crossover; CZC in four units, as the generator stops at 30 um} 600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -280 0 0 {name=RZC W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l31 lab=vcmfb}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l32 lab=nzc}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -80 0 0 {name=CZC1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=lz0a lab=nzc}
C {devices/lab_pin.sym} 620 -50 0 1 {name=lz0b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -80 0 0 {name=CZC2 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -110 0 1 {name=lz1a lab=nzc}
C {devices/lab_pin.sym} 780 -50 0 1 {name=lz1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -80 0 0 {name=CZC3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -110 0 1 {name=lz2a lab=nzc}
C {devices/lab_pin.sym} 940 -50 0 1 {name=lz2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -80 0 0 {name=CZC4 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=lz3a lab=nzc}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=lz3b lab=vss}
T {header: off in power-down, because MA2 conducts backwards into a grounded vcmfb; W/L 160 for a few mV at slow_cold} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MH W=40 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l40 lab=va}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l43 lab=vdd}
T {vcmfb clamp for power-down} 1300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l44 lab=vcmfb}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l45 lab=pd}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l47 lab=vss}
T {wire load estimates, from the extracted core} 600 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 120 0 0 {name=Cw1 m=1 value=95f}
C {devices/lab_pin.sym} 600 90 0 0 {name=l36 lab=vcmd}
C {devices/lab_pin.sym} 600 150 0 0 {name=l37 lab=vss}
C {devices/capa.sym} 760 120 0 0 {name=Cw2 m=1 value=40f}
C {devices/lab_pin.sym} 760 90 0 0 {name=l38 lab=vcmfb}
C {devices/lab_pin.sym} 760 150 0 0 {name=l39 lab=vss}
C {devices/capa.sym} 920 120 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 920 90 0 0 {name=l48 lab=va}
C {devices/lab_pin.sym} 920 150 0 0 {name=l49 lab=vss}
T {cascodes, small for a high pole at their sources, L 0.5 so that their VGS tracks the diode over temperature; they hold both pair drains at one voltage, so the output's distance from the diode no longer shifts the balance} 1800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -480 0 0 {name=MA1c W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=l60 lab=nd}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l61 lab=vcc}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l62 lab=d1a}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -480 0 0 {name=MA2c W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -510 0 1 {name=l64 lab=vcmfb}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l65 lab=vcc}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l66 lab=d2a}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l67 lab=vss}
T {cascode gate: a quarter bias unit through a regular-Vt diode on ns, as M5 and M6 do in the first stage} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -280 0 0 {name=MA7 W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l68 lab=vcc}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MA6 W=1 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l72 lab=vcc}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l73 lab=vcc}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l74 lab=ns}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l75 lab=vss}
