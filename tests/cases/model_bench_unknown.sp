* Divider with a cell that no netlist defines
.include cells.spice
.include model_bench_source.inc

rtop in mid {rtop}
xbottom mid 0 divider_absent

.control
set num_threads=1
op
let ratio = v(mid)
print ratio
.endc
.end
