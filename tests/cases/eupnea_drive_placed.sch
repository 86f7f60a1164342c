v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {eupnea_drive.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -20 -140 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -140 3 0 {name=p2 lab=vddo}
C {devices/iopin.sym} 0 140 1 0 {name=p3 lab=vss}
C {devices/ipin.sym} -140 -80 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -140 -40 0 0 {name=p5 lab=inm}
C {devices/opin.sym} 140 -20 0 0 {name=p6 lab=outp}
C {devices/opin.sym} 140 20 0 0 {name=p7 lab=outm}
C {devices/ipin.sym} -140 0 0 0 {name=p8 lab=vocm}
C {devices/ipin.sym} -140 40 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} -140 80 0 0 {name=p10 lab=pd}
C {devices/ipin.sym} -80 140 3 0 {name=p11 lab=lp}
