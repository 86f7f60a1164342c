Source through 2 kOhm into a 2 pF sampling capacitor, reset to the opposite level during hold
.param rout=2k cout=0.1p csample=2p level=0.6
.param period=50n track=20n first=30n edge=0.5n gap=1n

* driver: an ideal level behind its output resistance
vdrive drive 0 {level}
rout drive out {rout}
cout out 0 {cout}

* sampling and reset switches
ssample out top track 0 switch
sreset top reset hold 0 switch
vreset reset 0 {-level}
csample top 0 {csample}
.model switch sw vt=0.9 vh=0 ron=1 roff=1e12

vtrack track 0 pulse(0 1.8 {first} {edge} {edge} {track-edge} {period})
vhold hold 0 pulse(1.8 0 {first-gap-edge} {edge} {edge} {track+2*gap+edge} {period})

.tran 0.05n {first+6*period}

.control
set num_threads=1
save v(out) v(top) v(track)
run
wrdata sample.txt v(out) v(top) v(track)
.endc
.end
