Crossing corners
================

The locked corners put process, supply and temperature together in the usual way (slow
parts hot or cold at low supply, fast parts cold at high supply). The specification's
ranges also allow the crossings, where a block can stop working without any locked corner
showing it. Six crossings where an earlier run missed, and two leakage corners, are now
corners of the sign-off configuration itself. The sweep configuration (sweeps/crossings.toml)
includes the sign-off configuration and adds two more: sf at 1.98 V and -40 C with low
passives, and ss at 1.62 V and 125 C with low passives.

``make crossings`` runs every testbench of the sign-off configuration at these ten corners
in one ``signoff sim`` with ``--corner``. That option holds every row at every listed
corner, so rows that name only tt, or only slow and fast (supply_current, stage1_gain,
pd_current_tt, thd and the like), are judged at the crossings too, against their own
limits. Rows with mismatch samples draw their 30 samples at each crossing. Each row keeps
its own source common modes and temperature (noise runs at 125 C everywhere). The locked
corners are left to the sign-off run, and rows and testbenches that the sign-off
configuration gains later are picked up by the include.

The rnet testbench is left out. The resistor network has no supply, and signoff refuses to
run a deck that never uses {vdd} at a corner that sets it, so gain_network stays at tt in
the sign-off run.

The testbenches simulate the three drawn cells as extracted, except cm1, cm2, headroom and
stage_ac, which compose the core from its schematic leaves around the extracted bias block
and network. A row that is missed or could not run stays in the tables with signoff's own
status.

.. begin record
