Macro straps too close to the pins of the placed cells
======================================================

The first build of the macro (layout/eupnea_drive.tcl) ran the core's vip, vim, outp and
outm trunks up into ed_rnet at the core's own trunk width of 0.46 um, and put each via3 of
a side pin (inp and inm on ed_rnet, the second pd pin on ed_bias) right on the pin. DRC
failed in both decks (``signoff run signoff/eupnea_drive.toml --only drc``): m3.2 and
met3.2 at the bottom pins of ed_rnet, and capm.2b_a, capm.11 and the metal3 area rule
beside a pin of an early ed_bias that sat next to its filter capacitor. LVS passed.

Cause
-----

ed_rnet draws its bottom pins 0.3 um wide with its own metal3 close beside them, so a
0.46 um trunk that ends on the pin overhangs it by 0.08 um on each side, into that metal's
spacing. A via3 pad on a side pin lands wherever the cell has put its pin, and the MIM
rules ask for 1.2 um to 1.34 um of room, far more than the 0.3 um of metal3 spacing.

Fix
---

The trunks into ed_rnet are 0.3 um wide from the core's ports up, the width of the pins
they end on. Every side pin gets a metal3 stub to a via point 1 um outside the cell, so no
via of the macro sits inside a placed cell. The macro then passed DRC, LVS and the LEF check
with the cells as they were drawn.
