Output common-mode error at ff, 1.98 V, 125 C
=============================================

The corner fast_hot_high (ff, 1.98 V, 125 C, res and cap low), added for the power-down
leakage rows, put the output common mode 6.0 mV below vocm in idle and in the step with the
signed-off OTA (schematic, ``signoff sim`` of idle and step at that corner, source common
mode 0.85 V), against the 5 mV of cm_error_idle and cm_error_step.

Cause
-----
It is the error of the earlier output common-mode failure, now at a hotter corner. The OTA
mirror's diode sits at vdd - VSG while the output sits at vcmfb, so the diode-side pair
device and the mirror's output device see different VDS. At that corner the diode node was
1.29 V against 0.93 V on vcmfb, and with 95 V/V of OTA gain the 0.36 V difference gave 6 mV.
The input pair's own output conductance counts as much as the mirror's, because the lvt
NMOS keeps a high gds even at L 3.

Fix
---
The pair went from W 16 to W 32 at L 3, so its gm/Id rose from about 9 to 11 and the gain to
about 110. The mirror went from W 20 to W 11 at L 2. Its larger VSG pulls the diode node
down at high supply and up against vcmfb at slow_cold, which centres the error between the
supply extremes. The worst errors are now +4.0 mV at slow_cold with a 0.95 V source common
mode and -3.8 mV at fast_hot_high, and the output common-mode loop keeps 61.7 degrees at
fs_cold (schematic, run of ``signoff run`` with the spec rows on a copy of
signoff/eupnea.toml with the schematic leaves, at commit 5ba5e16). Longer pair or mirror
devices raised the gain less and cost up to 15 degrees of that loop's margin.
