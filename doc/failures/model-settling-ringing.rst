Model agreement lost to ringing at the fast corners
===================================================

After the low-power changes the model missed its agreement row: model_settling gave
18.7% at fast, against 15% (extracted, ``make signoff`` at commit d31656e). The
transistors settled in 23.0 ns there, as before, but the model now said 18.7 ns.

Cause
-----
Both responses ring once after slewing. The transistors overshoot by about 3.5 mV at
20 ns, three times the 1.2 mV band, while the model, whose loop had lost 3 degrees to the
longer M11 and M13, stays just inside the band. The 0.1% settling time jumps by several
ns when an overshoot crosses the band edge, so a small change of damping on either side
moves the error across the limit. Trial runs of the model bench (extracted) showed it:
with M11, M13 and MC at L 0.8 the model was 15.7% slow at fast, at L 0.85 18.7% fast, and
with the original L 0.75 and W 176 fs_cold went to 18.4%.

Fix
---
Rz1 and Rz2 went from L 5.5 to L 6.84 (1.54 to 1.85 kOhm at tt), the value that the Rz
sweep had shown to agree at every corner. The zero then damps the ring below the band at
fast and fs_cold. In the run of every configuration at commit bc152e0 the model agrees
within 14.5% (fs_hot_high), the worst settling is 54.2 ns (sf_hot) against 50.7 ns before,
and the differential margin is at least 66.6 degrees. The zero resistor now hangs 1.5 um
below the column centre in the layout, because its longer body put its upper end on the
route from the detector resistor to outp.
