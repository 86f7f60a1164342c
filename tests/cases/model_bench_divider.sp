* Resistor divider through the cells include, for the model bench tests
.include cells.spice
.include model_bench_source.inc

.param rtop=1k

* 3k load in parallel with the netlist's bottom resistor
.subckt divider_load a b
rload a b 3k
.ends

rtop in mid {rtop}
xbottom mid 0 divider_bottom
xload mid 0 divider_load

.control
set num_threads=1
op
let ratio = v(mid)
print ratio
.endc
.end
