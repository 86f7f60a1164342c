Model against the transistors
=============================

The Python model takes its parameters from block decks at one corner (the loop gain T(jw)
from the loop bench's probe, the loaded open-loop gain, Rin and Rf, the slew rates of the
open-loop core and the noise spectrum) and predicts the 0.1% settling time of the step
bench. Its sign-off row, model_settling, holds it within 15% of the transistors with the
bench's own 2 pF and 50 Ohm per side and its 1.2 Vppd output step. ``make model-sweeps``
moves the load, the source resistance and the step away from those values and runs the
model bench at each point, so the parameters are measured again and the transistor step
runs beside them. The transistors are the three drawn cells as extracted.

The sweep configuration (sweeps/model.toml) includes the sign-off configuration and adds
one row of err_pct for each sweep, held to the same 15%: model_load over a load (cload) of
1 pF to 4 pF per side at tt and slow, model_source over a source resistance (rsource) of
50 Ohm to 1 kOhm per side at tt, and model_step over an input step (vstep) of 25 mV to
400 mV, which is 0.1 Vppd to 1.6 Vppd at the output, at tt and slow. Stretch rows record
the two settling times beside each err_pct, and the phase margin of the model's fitted loop
over the load. The run also holds model_settling at every corner of the sign-off
configuration.

The load sets the output pole of the Miller amplifier, so the phase margin falls as the
load grows. The source resistance adds to Rin, which raises the feedback factor and lowers
the closed-loop gain to -Rf/(Rin + rsource). The step deck keeps its input step, so the
output step shrinks with the gain, and the model bench runs the model at the output step
that the model's own gain makes of it. A larger step slews for longer.

.. image:: plots/model_load.png
   :alt: settling time against load, model and transistors

.. image:: plots/model_source.png
   :alt: settling time against source resistance, model and transistors

.. image:: plots/model_step_size.png
   :alt: settling time against the input step, model and transistors

.. begin record
