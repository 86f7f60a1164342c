Weak lp pull-down beyond the model's length range
=================================================

With the first lp schematic every testbench at slow_cold failed its operating point, in
both modes, and every node voltage came back as nan (``signoff sim signoff/eupnea.toml
idle --corner slow_cold --schematic``, commit 4b97a1c).

Cause
-----
The pull-down MLD was an nfet_01v8 of W 0.42 and L 20 with its gate at vdd. At ss and
-40 C the kit's BSIM4 parameter check rejects that length, and ngspice then has no valid
device on lp. Lengths up to 15 um simulate at every corner, but at W 0.42 a gate at vdd
still passes 7.5 uA at L 15 (ff, -40 C, 1.98 V). Staying well under 1 uA that way would
take a chain of some twenty such devices.

Fix
---
MLD is a small copy of MB1 (W 0.42, L 4, gate on vbn). It passes about 0.14 uA at
slow_cold and 0.19 uA at fast_hot_high with lp driven high, and pulls an open lp to vss
whenever the bias runs. In power-down vbn is at vss and MLD is off. lpb is therefore a NOR
of lp and pd (MIPD and MIND added), so a floating lp cannot put a crowbar current through
the gate that drives MLS.
