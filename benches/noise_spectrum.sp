* Eupnea-drive noise spectra, input-referred and at the output, resistors and 50 Ohm source included
.include cells.spice
.include supplies.spice
.include dut.spice

.param vdd=1.8
.param vicm=0.9

vsm sm 0 {vicm}
vin sp sm dc 0 ac 1

.control
set num_threads=1
noise v(outp,outm) vin dec 20 1k 1g
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
