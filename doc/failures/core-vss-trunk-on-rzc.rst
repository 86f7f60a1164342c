Ground trunk on the vcmfb end of RZC
====================================

The first build of ed_core with the lp devices and the cascoded OTA passed DRC but failed
LVS (``signoff run signoff/ed_core.toml --only drc,lvs``): the whole vcmfb net, with the
gates of M12 and M14, the drains of MA2c, MA4 and MD and one end of RZC, came out merged
into vss.

Cause
-----

The new port lpb was added to the right-hand trunk group and vcc to the left, which moved
every trunk on the right one slot outward. The vss trunk then landed at 11.0 um, exactly
over the via stack of RZC's vcmfb end (11.0 um from the axis), and it runs down past RZC
to the bottom plates of CZC, so its metal3 met the stack's metal3 pad. DRC has nothing to
say about two touching shapes, so only LVS saw it.

Fix
---

vcc moved to the far right of the right-hand group, so the group grew by two slots and
the left one by none. The whole field shifts half a slot per slot of imbalance, which puts
the vss trunk back at 10.0 um, 1 um clear of the stack, and the core then matched.
