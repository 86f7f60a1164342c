Power-down during a step
========================

The pd pin is asynchronous, so the system may assert it while the outputs are slewing. We
ran that case once outside CI with benches/pd_midstep.sp. The input steps at 100 ns for a
1.2 Vppd output step, pd rises at 105 ns while the outputs slew, stays high for 1 us and is
released at 1.105 us. The deck prints the highest and lowest voltage of either output over
the whole run, and the wake-up extractor (python/eupnea/wake.py) gives the time from the
release until the differential output is within 1.2 mV of its final value and the common
mode within 5 mV of vocm, and the final state error against -0.6 V differential.

Every figure below comes from the extracted core inside the schematic bias block and
resistor network, at commit be12c38::

   signoff sim benches/outside.toml pd_midstep --corner CORNER --samples 0

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest output (V)
     - Lowest output (V)
     - Wake-up (ns)
     - Final state error (mV)
   * - tt
     - 1.608
     - 0.507
     - 283
     - 2.1
   * - slow
     - 1.435
     - 0.552
     - 302
     - 3.1
   * - fast
     - 1.773
     - 0.368
     - 251
     - 1.7
   * - slow_cold
     - 1.566
     - 0.558
     - 365
     - 3.8
   * - fs_hot
     - 1.421
     - 0.540
     - 306
     - 2.2
   * - fast_hot_high
     - 1.422
     - 0.509
     - 286
     - 3.7

Both outputs stay inside the rails at every corner that was run. When pd rises the
outputs are kicked through Cc and then drift to the levels that the feedback network holds
while the amplifier is off. The wake-up after the release is as fast as after a normal
power-down (the wakeup row), so the step in progress leaves no lasting state.
