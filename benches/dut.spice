* Amplifier with its source resistors and the ADC sampling capacitors
.param rsource=50
.param cload=2p
xdut vdd vddo 0 inp inm outp outm vocm ibias pd lp eupnea_drive
rsp sp inp {rsource}
rsm sm inm {rsource}
cl1 outp 0 {cload}
cl2 outm 0 {cload}
