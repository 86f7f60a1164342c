* Divider whose control block fails after the value is printed
.include cells.spice
.include model_bench_source.inc

rtop in mid {rtop}
xbottom mid 0 divider_bottom

.control
set num_threads=1
op
let ratio = v(mid)
print ratio
let broken = nosuch + 1
.endc
.end
