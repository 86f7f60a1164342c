* Supplies, bias reference, output common-mode reference and pd held low
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vocm vocm 0 0.9
iref nref 0 20u
.include bias_source.spice

* pd from the system's logic, low
vpd pdin 0 0
rpd pdin pd 1k
