* Eupnea-drive cells for the testbenches
.include ../build/netlist/ed_bias.spice
.include ../build/netlist/ed_rnet.spice
.include ../spice/ed_core.spice
.include ../spice/eupnea_drive.spice
