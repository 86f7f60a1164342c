Pair headroom at the skewed hot corner
======================================

The first run of ``make crossings`` (schematic, commit 5c3ad94) found M1 and M2 with
2.8 mV of VDS - VDSAT at sf, 125 C, 1.62 V (res and cap high) with a 0.95 V source common
mode, against the 50 mV of the headroom row. At 0.85 V they kept 67 mV. fs at the same
conditions left M11 at 45 mV.

Cause
-----
vcn came from ed_bias as vdd less one lvt PMOS VSG plus one cascode VGS, so it followed
vo1 but not the tail. The tail sits one VGS below the input common mode, so each 0.1 V
of source common mode came straight off the VDS of M1 and M2. The step made it worse.
During the 1 ns input edge the pair is overdriven by 0.12 V, the tail rises by about
55 mV and vo1 on the slewing side falls by about 90 mV, all within a few nanoseconds.

Fix
---
The cascode gate now rides on the tail. M5, one bias unit from vbp, feeds a
diode-connected regular-Vt nfet_01v8 (M6, W 2 L 0.7) whose source is the tail node, and
M0 has one more unit to take that current back. The regular-Vt diode sits about one
VDSAT plus 70 mV above the lvt cascode's VGS and tracks it over process and temperature,
so M1 and M2 keep their margin at every corner whatever the input common mode. The
cascodes then carry the common-mode and supply range, and to give them room MC1, MC2,
M11 and M13 went to twice the width (W 50 and W 200 at L 0.75), which lifts vo1 by about
60 mV and shrinks its dip in the step. The vcn branch and port of ed_bias went away.

In the CI run of commit a907f61 (schematic leaves with the extracted wire loads) the least
margin over the ten corners of signoff/eupnea.toml is 65.8 mV (slow_cold, 0.85 V), and
sf_hot, whose corner stays in the sign-off configuration, keeps 66.9 mV. The second run of
``make crossings`` gives 63.3 mV at the ss corner with res and cap low, the least of the
crossings. The differential margin, now on the extracted core, is 69.7 degrees at fast.
