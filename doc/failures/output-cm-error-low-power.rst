Output common-mode error in the low-power mode
==============================================

With lp high the output common mode sat -6.5 mV from vocm at fast_hot_high (ff, 1.98 V,
125 C) at rest, against the 5 mV of cm_error_idle_lp (schematic,
``signoff sim signoff/eupnea.toml idle --at lp=1``, commit 4b97a1c). Every other corner
held.

Cause
-----
The 5T OTA's diode sits at vdd - VSG, 1.45 V there, while its output must sit at the gate
voltage of M12 and M14, which fell to 0.78 V because they run at half current. The 0.68 V
between the two drains, through the drain conductances of MA2 (near triode at 0.38 V of
VDS) and MA4, asked for 6.2 mV at the OTA's input. MA2 alone gave three quarters of it.
Simply doubling the lengths of the pair and the mirror brought the error to -4.0 mV but
dropped the output common-mode loop to 11 degrees, because the larger mirror put a pole
on nd under the crossover.

Fix
---
MA1c and MA2c cascode the pair, so both pair drains sit at one voltage and the output's
distance from the diode no longer unbalances the pair. Their gate vcc is made like vcn in
the first stage: a quarter bias unit MA7 on vbp feeds a regular-Vt diode MA6 on ns.

The first sizing left a window of about 100 mV across the pair and its cascode on each
side. MA1 was short of VDS at slow_cold, and MA2c was short at fast_hot_high with lp
high, where vcmfb is lowest. A longer cascode (L 0.5 rather than 0.15) made the gap
between the diode's VGS and the cascode's grow towards the cold corners, where the pair
needs it. A wider mirror (W 16) then raised nd at sf_hot, and a shorter pair (L 2) gave
back the output loop's margin, since the cascodes now set the gain. In the schematic run
of every corner in both modes (the sizes of commit ba4cd07, ``signoff sim ... headroom cm2 idle
--at lp=0,1 --schematic``) the error lies between -3.06 and +1.10 mV and the output loop
keeps 51.9 degrees or more. Every OTA device keeps more than 50 mV of VDS - VDSAT. In the run of every configuration at commit bc152e0 (extracted)
the error with lp high is at most -3.08 mV at rest and -2.36 mV after a step, both at
fs_hot_high, and the output loop keeps 54.4 degrees with lp high and 55.8 degrees in the
normal mode.
