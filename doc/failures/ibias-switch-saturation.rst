Bias pin switch in saturation at slow_cold
==========================================

With a regular-Vt pin switch (nfet_01v8, W 8, L 0.3) the idle testbench at slow_cold with a
0.85 V source common mode gave an output-stage current of 476 uA, under the 480 uA of
iq_output, where the signed-off design had 572 uA (schematic, ``signoff sim`` of idle with
``--samples 0``). The ibias pin sat at 1.47 V, 0.73 V above the bias diode node behind the
switch, and the system's bias mirror delivered 16.7 uA instead of 20 uA.

Cause
-----
The switch's source sits at VGS(MB1), near 0.74 V at slow_cold, with the same 0.74 V of body
bias, while its gate is at vdd (1.62 V). A regular-Vt NMOS then has under 0.1 V of
overdrive, so any small switch saturates below 20 uA and its drain climbs until the bias
mirror runs out of compliance. W 16 at L 0.15 still saturated at 20 uA (VDS 80 mV against
a VDSAT near 50 mV). An ideal bench current source would have hidden all of this by raising
the pin, which is why every testbench now feeds the pin from a pfet_01v8 mirror on vdd.

Fix
---
The switch MSI is an nfet_01v8_lvt, W 8, L 0.5. At slow_cold it drops 22 mV and stays
136 mV out of saturation (msi_mv of the headroom testbench), the pin sits at 0.77 V, and the
mirror delivers 19.8 uA. Its leakage with pd high is counted in the ibias_pd row, about
1.4 nA at ff, 1.98 V, 125 C against the 0.1 uA limit (schematic, ``signoff sim`` of pd).
