First-stage loads in triode during a step in the low-power mode
==============================================================

With lp high, M4 kept only 43.3 mV of VDS - VDSAT at fs_hot_high with a 0.85 V source
common mode, against the 50 mV of headroom_lp (extracted, ``signoff sim
signoff/eupnea.toml headroom --corner fs_hot_high --at lp=0,1``, commit ba8a1d7). The
normal mode kept 61.2 mV there. At rest M3 and M4 have about 150 mV in both modes.

Cause
-----
The dip comes during the falling output edge of the full-scale step. M12 and M14 sink
only half their current in lp, so M11 or M13 must turn further off to let the output
fall, and the vo1 node on its gate rises towards vdd. The VSD of the load on that node is
VSG(MC), which shrinks with it. At fs and 125 C the lvt bleed devices sit in weak
inversion, with little VSG to lose.

Attempts
--------
Three trial sizings were run on the schematic (headroom at fs_hot_high with lp high,
0.85 V, where the drawn sizes gave 31.4 mV on the schematic):

1. M3 and M4 at W 96: -1.9 mV, since the wider loads take more of the tail current and
   leave less bleed.
2. MC1, MC2, M11 and M13 at L 0.9: 67.7 mV, with the differential margin at fs_cold down
   from 70.1 to 65.3 degrees.
3. The same four devices at L 0.85: 56.5 mV, with 66.9 degrees at fs_cold.

Fix
---
The replica bleed MC1 and MC2 and the output devices M11 and M13 are at L 0.85. The
longer channel raises VSG(MC) at the same current, so vo1 rests lower and the loads keep
their VSD through the step, and the 1:4 replica ratio is unchanged. The output-stage
current rises by about 2% (idle at fs_hot_high with lp high, schematic). In the run of every configuration at commit bc152e0 (extracted)
M3 and M4 keep 68.7 mV at fs_hot_high with lp high, and the least headroom with lp high is
62.6 mV (MA2c, fast_hot_high). The lower vo1 costs the first-stage cascodes some room in
the normal mode, so the halves of the cascode diode went from L 0.7 to L 0.5 to lower
vcn. The least normal-mode headroom is 52.8 mV (M1c, sf_hot, 0.95 V).
