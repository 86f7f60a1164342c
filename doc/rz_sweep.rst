Nulling resistor sweep
======================

Rz1 and Rz2 in ed_stage2 set the zero of the Miller compensation, so the phase margin and
the settling time move with their spread. ``make rz-sweep`` runs the loop, step and model
testbenches with both resistors at 80% and 120% of their drawn value, and at the drawn
value, at every corner of the sign-off configuration and at the source common modes that
each row names. The rows are those of the sign-off configuration that read these three
testbenches (function, settling, cm_error_step, pm_differential and model_settling among
them), through sweeps/rz.toml, which includes it.

Each changed value runs in its own copy of the project under build/rz-sweep/, to which
sweeps/rz_80.patch or sweeps/rz_120.patch is applied before the netlists are built again.
The patches change only the length of Rz1 and Rz2 (W 1.41 um), to 4.16 um and 6.84 um
from 5.5 um. The head resistance of res_high_po does not scale with length, so these
lengths were solved for 80% and 120% of the drawn resistance in the kit's model at tt and
27 C. The resistor corners move Rz on top of these values, together with every other
resistor.

The layout of ed_core keeps its drawn Rz, so every run uses the schematic
(``--schematic``): the netlists that LVS reads, which are the xschem netlists without
their wire-load estimates. The model bench runs the transistor step beside the model at
the deck's source common mode of 0.9 V, and err_pct is the model against that run.

.. begin record
