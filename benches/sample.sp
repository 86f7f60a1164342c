* Eupnea-drive into the ADC's sampling network: sampled value at the end of each track, static full-scale input
.include cells.spice
.include supplies.spice
.include dut.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.param vin=0.1525
.param fullscale=1.2

* ADC timing: 5 MS/s, 100 ns of track, five samples after 200 ns at rest
.param period=200n
.param track=100n
.param first=200n
.param samples=5
.param edge=0.5n
.param gap=1n

* top-plate reset during hold: 0 to vocm, 1 to the opposite full scale
.param reset=0

* While the ADC converts, the driver sees only its wiring and the open switches.
.param cload=0.1p

* static input for +0.6 V out, the positive full scale
vsp sp 0 {vicm-vin/2}
vsm sm 0 {vicm+vin/2}

* ADC model, not part of the IP: switches, 2 pF MIM capacitors and reset to an ideal reference
.subckt adc_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

xsamplep outp topp track trackb vdd 0 adc_switch
xsamplem outm topm track trackb vdd 0 adc_switch
xcapp topp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcapm topm 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xresetp topp resetp hold holdb vdd 0 adc_switch
xresetm topm resetm hold holdb vdd 0 adc_switch
vresetp resetp 0 {0.9 - reset*fullscale/4}
vresetm resetm 0 {0.9 + reset*fullscale/4}

* non-overlapping clocks at the supply, reset from gap after the track until gap before the next
vtrack track 0 pulse(0 {vdd} {first} {edge} {edge} {track-edge} {period})
vtrackb trackb 0 pulse({vdd} 0 {first} {edge} {edge} {track-edge} {period})
vhold hold 0 pulse({vdd} 0 {first-gap-edge} {edge} {edge} {track+2*gap+edge} {period})
vholdb holdb 0 pulse(0 {vdd} {first-gap-edge} {edge} {edge} {track+2*gap+edge} {period})

* The print step also caps the time step. Against 0.1 ns, 0.5 ns moved the worst error by 2%
* and runs three times faster. The read-out still falls on the clock's own breakpoints.
.tran 0.5n {first+samples*period}

.control
set num_threads=1
save v(outp) v(outm) v(topp) v(topm) v(track)
run
let vout = v(outp) - v(outm)
let vsampled = v(topp) - v(topm)
wrdata sample.txt vout vsampled v(track)
.endc
.end
