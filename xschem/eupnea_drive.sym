v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -80 120 -80 140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=vddo dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inm dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outm dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=vocm dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=pd dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=lp dir=in}
T {vdd} -20 -115 0 0 0.2 0.2 {hcenter=true}
T {vddo} 20 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {inp} -115 -87 0 0 0.2 0.2 {}
T {inm} -115 -47 0 0 0.2 0.2 {}
T {outp} 115 -27 0 1 0.2 0.2 {}
T {outm} 115 13 0 1 0.2 0.2 {}
T {vocm} -115 -7 0 0 0.2 0.2 {}
T {ibias} -115 33 0 0 0.2 0.2 {}
T {pd} -115 73 0 0 0.2 0.2 {}
T {lp} -80 100 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -90 0 0 0.2 0.2 {hcenter=true}
