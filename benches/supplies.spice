* Supplies, bias reference, output common-mode reference, pd held low and lp at its row's level
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vocm vocm 0 0.9
iref nref 0 20u
.include bias_source.spice

* pd from the system's logic, low
vpd pdin 0 0
rpd pdin pd 1k

* lp from the system's logic, low unless a row sets lp=1
.param lp=0
vlp lpin 0 {lp*vdd}
rlp lpin lp 1k
