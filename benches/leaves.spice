* Leaves of ed_core as schematics with their estimated wire loads, for the testbenches that compose the core
.include ../build/netlist/ed_stage1.spice
.include ../build/netlist/ed_stage2.spice
.include ../build/netlist/ed_cmfb.spice
