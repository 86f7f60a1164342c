* Eupnea-drive, fully differential ADC driver with a gain of -4

.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd lp
xcore vdd vddo vss vip vim outp outm vocm vbn vbp pd pdb lpb ed_core
xbias vdd vss ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm vss ed_rnet
.ends
