Behavioural model
=================

The model (python/eupnea/model.py) predicts the amplifier's gain, offset, noise and
step settling from a handful of block simulations at one corner. The ``model`` bench of
signoff/eupnea.toml runs those simulations on the same netlists that sign-off judges
(the extracted ed_core, the schematic ed_bias and ed_rnet), writes the parameters to
``model.json`` in its run folder, runs the transistor step of the ``step`` bench, and
prints both settling times with ``err_pct``, the model's error against the transistors.
The specification holds that error to 15% at every corner (row model_settling).

Parameters
----------

Every parameter comes from a deck in benches/ run at the corner in question.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Deck
     - What is measured
   * - T(jw)
     - loop.sp
     - differential loop gain by Tian's method, 1 Hz to 10 GHz, 20 points a decade
   * - A0
     - aol.sp
     - loaded open-loop gain v(outp,outm) / v(vip,vim) at 1 Hz
   * - Rin, Rf
     - rnet.sp
     - each resistor with 10 mV across it at the common mode, the mean of both sides
   * - SR rise, SR fall
     - slew.sp
     - open-loop core overdriven by 0.4 V through 50 Ohm, loaded by the network and 2 pF,
       output slope between -0.3 V and +0.3 V differential, each direction
   * - vn(f)
     - noise_spectrum.sp
     - input-referred density with the resistors and the 50 Ohm source, 1 kHz to 1 GHz
   * - offset samples
     - idle.sp
     - the fixed-seed mismatch samples of the offset row, taken from a sign-off run

Rs is the bench's source resistance (50 Ohm per side unless a sweep sets ``rsource``).

Equations
---------

Gain. With beta = (Rin + Rs) / (Rin + Rs + Rf),

    G = -Rf / (Rin + Rs) * A0 beta / (1 + A0 beta)

The error against the nominal -4 splits into the loop-gain part -1 / (1 + A0 beta), the
resistor ratio (Rf / Rin) / 4 - 1 and the source part -Rs / (Rin + Rs). The last one is
by far the largest (-1.2%), and it is a property of the application, not of the
amplifier.

Offset. The sample sigma of the input offset, and 3 sigma / beta at the output.

Noise. The density at 1 MHz is read in log-log from the spectrum. The noise over the
ADC band is the square root of the integral of vn^2 from 1 kHz to 2.5 MHz, the Nyquist
band of a 5 MS/s converter whose track phase is the 100 ns that the settling row allows.

Settling. The measured T(jw), down to -60 dB, is fitted as a sum of poles,

    T(s) = sum_k r_k / (s - p_k)

by vector fitting (python/eupnea/loopfit.py) with the fewest poles (6 to 12) that stay
within 1% of every point. The loop is then run in time. With e the difference between
the wanted output and the output,

    u = u_max tanh(e / u_max),    y = T(s) u,    u_max = SR / GBW

where GBW is omega |T(j omega)| a decade below crossover, the loop's integrator gain, and
SR is the measured slew rate of the direction in which the output must move. For a small
error the pair is linear and the loop is exactly the measured T. For a large one the
output slope saturates near SR. Each mode is advanced exactly over a 10 ps step. Because
slewing and the linear tail come out of the same loop, the tail starts from the state
that slewing leaves, with every mode of T charged as the transistors would charge it.
The 0.1% settling time of the model's waveform is then taken by the extractor that the
step bench uses (python/eupnea/settling.py), with 1 ns edges. The model bench runs it at
the output step that the model's own closed-loop gain makes of the step bench's 0.305 V
source step (1.20 V at tt), so a change of gain moves the model's step as it moves the
transistors'. The command line (``python -m eupnea.model FILE``) takes 1.2 Vppd.

The tanh law is that of a pair in weak inversion, where the linear range is 2nUT, which
is near the lvt pair's operating point. A hard clip at the same slew rate gave 32.6 ns at
tt, a purely linear loop 30.4 ns and the tanh law 34.1 ns, against 34.2 ns for the
transistors. These were trial runs of the same fit in a scratch script on the tt loop
and step results of `signoff sim signoff/eupnea.toml` at commit 95e800e, with the slew
rate of slew.sp (118 V/us).

Why not two poles
-----------------

A two-pole fit from the crossover and the phase margin alone would put the second pole
at fc tan(PM) and miss the cluster of poles between 100 MHz and 300 MHz that the fit
finds. At tt that gives a closed-loop time constant of about 2.9 ns where the transistors
decay with about 4.1 ns, which is over 15% in settling time. Near a phase margin where a
ring peak crosses the 0.1% band, the two-pole settling time also jumps by 15% to 26% for
one degree, so the model uses the whole measured loop gain.
