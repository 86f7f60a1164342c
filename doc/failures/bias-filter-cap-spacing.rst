Via stack too close to the bias filter capacitor
================================================

The first cut of the ed_bias layout took the top plate of CF out on metal4 and dropped it
to the vbn link through a via stack 0.7 um beyond the edge of the bottom plate. DRC failed
in both decks (``signoff run signoff/ed_bias.toml --only drc``): KLayout reported capm.2b_a
(met3_bot_plate to met3 under 1.2 um) and Magic reported capm.11 (MiM cap to unrelated
metal3 under 1.34 um). LVS passed.

Cause
-----
The metal3 pad of the stack is an unrelated metal3 shape as far as the MIM rules go, and
those rules ask for far more room than the 0.3 um metal3 spacing. The MIM layer sits 0.2 um
inside the bottom plate, so capm.11 is the tighter of the two.

Fix
---
The stack now stands 1.7 um beyond the bottom plate, which leaves its 0.6 um pad 1.4 um from
the plate and 1.6 um from the MIM layer. The metal4 strip over the plate edge is part of
the top plate's own net and needs no extra room. The vss tab, which is a piece of the
bottom plate itself, may touch the plate.
