* Eupnea-drive closed-loop response from the source to the outputs
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9

vsp sp 0 dc {vicm} ac 0.5
vsm sm 0 dc {vicm} ac -0.5

.control
set num_threads=1
ac dec 50 10k 1g

* peaking and bandwidth against the gain at 10 kHz
let response_db = vdb(outp,outm) - vdb(outp,outm)[0]
meas ac peaking_db max response_db
meas ac bw_hz when response_db=-3 fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
