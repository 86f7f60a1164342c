Operating point at the fast corner
==================================

The testbenches around eupnea_drive start from a DC operating point. At tt and slow
ngspice finds it by dynamic gmin stepping. At fast (ff, 1.98 V, -40 C, res and cap low)
both gmin methods failed in idle, aol, loop and step, and ngspice reached the operating
point only by source stepping. In thd, whose tolerances are tighter, source stepping
failed too and the run fell back to a transient operating point.

Cause
-----

We ran the operating point of the idle deck by hand (with signoff's .spiceinit) at fixed
shunt conductances (``.option gshunt``) along the path that gmin stepping takes. Dynamic
gmin stepping stalls at 7.3e-7 S and true gmin stepping at 1.16e-6 S. There the circuit
sits in a second state that exists only while the shunt holds the floating nodes down:

.. list-table:: Idle at fast, vicm 0.9 V
   :header-rows: 1

   * - Node
     - gshunt 1.17e-6 S
     - Operating point
   * - vo1p, vo1m
     - 0.682 V
     - 1.332 V
   * - first-stage tail
     - 1.928 V
     - 0.282 V
   * - vcn
     - 1.818 V
     - 1.173 V
   * - vcmfb
     - 1.705 V
     - 0.951 V
   * - outp, outm
     - 1.891 V
     - 0.898 V

With vo1 low, the bleed devices MC1 and MC2 pull the tail to vdd and cut off the pair, so
nothing sets vo1 but the shunt. The output stage then drives both outputs towards vdd
and the output common-mode loop rails. As the shunt is reduced this branch folds back
instead of reaching the operating point, so gmin stepping cannot leave it. At fast and
-40 C the pfet_01v8 loads M3 and M4 have about 1.1 V of threshold and only 0.1 V of
overdrive, which is why only this corner is affected.

Fix
---

benches/initial_guess.spice holds a .nodeset of both outputs at vocm and of the ibias pin
at 0.72 V, and the testbenches idle, aol, loop, step, thd and response include it. The
guess names only ports of eupnea_drive, because the inner nets are named differently in
every form the IP is simulated in (x1.tail in the schematic leaves, x1_tail in the
extracted core, xcore_x1_tail in an extracted macro). ngspice drops a nodeset on a net
that does not exist with a warning only (``Nodeset on non-existent node - NAME,
ignored``), so a guess on an inner net would be lost without an error in one of the
forms.

Runs
----

Each run is ``signoff sim signoff/eupnea.toml BENCH --corner fast --samples 0`` at
commit 4f0ec91 and with the guess. The table gives how ngspice reached the operating
point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - With the guess
   * - idle, vicm 0.85 V and 0.9 V
     - source stepping
     - first Newton solve
   * - idle, vicm 0.95 V
     - dynamic gmin stepping
     - first Newton solve
   * - aol, vicm 0.85 V and 0.95 V
     - source stepping, dynamic gmin stepping
     - first Newton solve
   * - loop, vicm 0.85 V and 0.95 V
     - true gmin stepping, source stepping
     - first Newton solve
   * - thd
     - transient operating point
     - first Newton solve
   * - step, every vicm
     - source stepping
     - source stepping

The step bench still needs source stepping, because its input starts the run with
-0.3 V of differential output. A guess of the outputs at that state did not help either,
so step stays open. Source stepping gives a valid operating point there, and the settled
step hardly depends on it (see below).

At tt and slow the guess moved no figure of idle, aol, loop or step by more than one
in its last printed digit (loop ugf_mhz 30.316 to 30.317 at tt and vicm 0.85 V, aol
gain_db 74.329 to 74.328 at slow and vicm 0.85 V, step vocm_err_mv 0.2615 to 0.2617 at tt
and vicm 0.85 V), which is the Newton tolerance of the operating point. The offset vos_mv
of idle is zero within 1e-8 mV either way. At fast the step's settle_rise_ns moved by
0.001 ns to 0.002 ns, inside the 0.01 ns that its time step resolves.

The operating point that source stepping found for loop at vicm 0.95 V was 0.2 mV off in
vo1 against a run at reltol 1e-7, while the guessed one agreed within 1 uV. The loop
figures moved accordingly, and a run at reltol 1e-7 confirmed the new values.

.. list-table:: loop at fast, vicm 0.95 V
   :header-rows: 1

   * - Figure
     - Source stepping
     - With the guess
     - reltol 1e-7
   * - pm_deg
     - 69.975
     - 69.97
     - 69.970
   * - ugf_mhz
     - 39.299
     - 39.249
     - 39.249
   * - dc_gain_db
     - 65.936
     - 65.921
     - 65.922
   * - gm_db
     - 14.95
     - 14.961
     - 14.961
