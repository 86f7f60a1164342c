v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage: lvt PMOS common source, degenerated NMOS loads, Miller RC} 0 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vddo}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vo1p}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vo1m}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=outm}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vcmfb}
T {gm/Id near 7; L 0.85 holds the replica error and keeps M3 and M4 out of triode when vo1 rises in lp slewing; W 200 keeps vo1 high; well on vdd, shared with MC1 and MC2} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M13 W=200 L=0.85 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=vo1m}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l3 lab=vddo}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -480 0 0 {name=M11 W=200 L=0.85 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l5 lab=outm}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l6 lab=vo1p}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l7 lab=vddo}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l8 lab=vdd}
T {loads, L 0.5 keeps the vcmfb pole above the common-mode crossover} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M14 W=36 L=0.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 lab=vcmfb}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=s14}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M12 W=36 L=0.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l13 lab=outm}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l14 lab=vcmfb}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=s12}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l16 lab=vss}
T {degeneration near 500 Ohm lifts vcmfb by 0.15 V} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -80 0 0 {name=Rs14 W=5.73 L=7.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l17 lab=s14}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -80 0 0 {name=Rs12 W=5.73 L=7.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l20 lab=s12}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l22 lab=vss}
T {Miller RC, bottom plate on the output; Rz near 1.85 kOhm damps the ringing after slewing at the fast corners} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -480 0 0 {name=Cc1 model=cap_mim_m3_1 W=26.3 L=26.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l23 lab=zp}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 620 -280 0 0 {name=Rz1 W=1.41 L=6.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l25 lab=zp}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l26 lab=vo1m}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -480 0 0 {name=Cc2 model=cap_mim_m3_1 W=26.3 L=26.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l28 lab=zm}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l29 lab=outm}
C {sky130_fd_pr/res_high_po.sym} 920 -280 0 0 {name=Rz2 W=1.41 L=6.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l30 lab=zm}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l31 lab=vo1p}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l32 lab=vss}
T {wire load estimates, from the extracted core} 600 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 40 0 0 {name=Cw1 m=1 value=205f}
C {devices/lab_pin.sym} 600 10 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 600 70 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 760 40 0 0 {name=Cw2 m=1 value=205f}
C {devices/lab_pin.sym} 760 10 0 0 {name=l35 lab=outm}
C {devices/lab_pin.sym} 760 70 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 920 40 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 920 10 0 0 {name=l37 lab=vcmfb}
C {devices/lab_pin.sym} 920 70 0 0 {name=l38 lab=vss}
