Tian probe
==========

We measure the loops of the amplifier with the probe of M. Tian, V. Visvanathan,
J. Hantgan and K. Kundert, "Striving for small-signal stability" (IEEE Circuits and
Devices Magazine, 2001). The probe cuts the loop at one node and leaves the operating
point alone. Two AC runs, one through a series voltage source and one through a shunt
current source, give the loop gain with the loading on both sides of the cut included.
The cut can therefore go at any node that the whole loop passes through, facing either
way. The loop, cm1 and cm2 testbenches carry the probe, and ``eupnea.tian`` turns what
they write into margins. The probe is a measurement fixture, so it never appears in a
testbench that measures function, settling, gain, noise or distortion.

Cutting the loop
----------------

Split the loop node into two nodes, x and y, and put a zero-volt source between them
and a zero-amp current source into x. The current source must feed the positive node of
the voltage source, and it does not matter which side of the cut x lies on. The
parameter ``tian`` picks the run: 1 drives the voltage source and 0 the current source.

.. code-block:: spice

   .param tian=1
   Vtian x y dc 0 ac {tian}
   Itian 0 x dc 0 ac {1-tian}

cm2 uses this single-ended form in vcmfb, between the OTA output and the gates of M12
and M14.

Differential and common-mode loops
----------------------------------

A fully differential loop has two matching branches, p and m, and gets a probe in
each. For the differential loop the m probe is driven with the opposite sign (the
antisymmetric probe), as in the loop testbench at both outputs:

.. code-block:: spice

   .param tian=1
   Vtianp xp yp dc 0 ac {tian}
   Itianp 0 xp dc 0 ac {1-tian}
   Vtianm xm ym dc 0 ac {-tian}
   Itianm 0 xm dc 0 ac {tian-1}

For a common-mode loop both probes get the same sign (the symmetric probe), that is
``ac {tian}`` on Vtianm and ``ac {1-tian}`` on Itianm. cm1 puts a symmetric probe in
the ties from vo1p and vo1m to the MC gates.

Control lines
-------------

Both runs must use the same sweep. The first run's plot name is kept in ``tian_run``,
so the four vectors can be gathered into the second plot and written to one file. For
the single-ended probe:

.. code-block:: spice

   ac dec 20 1 10g
   set tian_run = $curplot
   alterparam tian=0
   reset
   ac dec 20 1 10g
   let tian_a = {$tian_run}.v(x)
   let tian_b = {$tian_run}.i(vtian)
   let tian_c = v(x)
   let tian_d = i(vtian)
   wrdata loop.txt tian_a tian_b tian_c tian_d

With the antisymmetric probe each vector is half the difference of the two branches,
and with the symmetric probe half their sum:

.. code-block:: spice

   let tian_a = ({$tian_run}.v(xp) - {$tian_run}.v(xm)) / 2
   let tian_b = ({$tian_run}.i(vtianp) - {$tian_run}.i(vtianm)) / 2
   let tian_c = (v(xp) - v(xm)) / 2
   let tian_d = (i(vtianp) - i(vtianm)) / 2

A symmetric circuit then looks like its differential (or common-mode) half circuit
driven by a single-ended probe of unit strength, so one formula serves all three forms.

Loop gain and signs
-------------------

The wrdata file holds four complex vectors in this order:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Vector
     - Contents
   * - A
     - v(x) with the voltage source driven (tian=1)
   * - B
     - current through Vtian from x to y in the same run (ngspice's i(vtian))
   * - C
     - v(x) with the current source driven (tian=0)
   * - D
     - current through Vtian from x to y in the same run

The extractor forms

.. math::

   W = 2 (B C - A D) + A + D, \qquad T = \frac{W}{1 - W}

T is minus the loop transmission, so a negative feedback loop has T above 0 at low
frequency and a phase that starts near 0 degrees. The phase is unwrapped from the
lowest frequency, so the sweep must start where the phase is still near its
low-frequency value, and neighbouring points must be less than 90 degrees apart in
phase. That is why the testbenches start their sweep at 1 Hz.

Results
-------

Run it on the file that the testbench wrote, for example
``PYTHONPATH=python python3 -m eupnea.tian loop.txt``. It prints:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - pm_deg
     - 180 degrees plus the phase of T where abs(T) crosses 1. Where it crosses more
       than once, the smallest margin is taken.
   * - ugf_mhz
     - frequency of the crossing that sets pm_deg
   * - dc_gain_db
     - abs(T) at the lowest frequency of the sweep, in dB
   * - gm_db
     - minus abs(T) in dB where the unwrapped phase crosses -180 degrees, the smallest if
       there are several. It is not printed when the phase never gets there.

A sweep in which abs(T) never crosses 1 is an error, and so are a phase step over 90
degrees and a missing or garbled file. The extractor then prints one line on stderr, no
figures, and exits with an error.
