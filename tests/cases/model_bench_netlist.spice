* Stand-in cell netlist for the model bench tests
.subckt divider_bottom a b
rbottom a b {rbottom}
.ends
