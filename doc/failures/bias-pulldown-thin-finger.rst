Row script refused the lp pull-down's thin finger
=================================================

The first build of ed_bias with the lp branch (``make build/layout/ed_bias.gds``) stopped
in layout/rows.tcl with "1 bands do not fit a 0.42 um finger" and wrote no GDS. The row
held MLD alone, the weak pull-down on lp (nfet_01v8, W 0.42, L 20).

Cause
-----

A finger narrower than its bands gets thin bands at a fixed 0.44 um pitch, and the script
checks that their spread fits the finger with 0.25 um to spare on each side. MLD has one
band besides its supply (lp), which sits on the finger's centre line and spreads over
nothing, but the check still asked for 0.5 um of finger.

Fix
---

The spread is only checked when a finger carries more than one thin band. A single band
lies on the centre line, where a 0.42 um finger takes its via. ed_core has no row that
the change reaches, and the bias block then passed DRC and LVS
(``signoff run signoff/ed_bias.toml --only drc,lvs``) as first placed.
