* lp from the system's logic, low unless a row sets lp=1
.param lp=0
vlp lpin 0 {lp*vdd}
rlp lpin lp 1k
