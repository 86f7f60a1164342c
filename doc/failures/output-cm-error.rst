Output common-mode error
========================

The output common mode sat 8.4 mV below vocm at fast in the step and 8.8 mV below it at
ss, 125 C, 1.98 V in idle (schematic, ``signoff sim signoff/eupnea.toml step`` and
``idle``), where the plan budgets 5 mV. The first run of ``make crossings`` (schematic,
commit 5c3ad94) found the same at five of its eight corners, up to -9.0 mV.

Cause
-----
The OTA mirror diode sits at vdd - VSG while the output side sits at vcmfb, near 0.95 V.
At 1.98 V that is about 0.42 V of imbalance, and at slow_cold 0.19 V the other way. With
L 1 um for the pair and the mirror the OTA had about 35 dB of gain, so the error came to
about 19 mV for each volt of imbalance. Raising the gain with L 2 um had dropped the
output common-mode loop to 41 degrees at fast.

That loss was not the mirror alone. M12 and M14 (W 72, L 1) put about 0.8 pF on vcmfb,
which with the 9 kOhm of RZC made a pole near 20 MHz, under the 35 MHz to 45 MHz
crossover of the loop. Every extra pole in the OTA then cost margin directly.

Fix
---
M12 and M14 went to W 36 at L 0.5. The degeneration resistors keep their output
resistance up, and the vcmfb pole moved far enough out that the margin at fast rose from
50 to 74 degrees with the same OTA (trial runs of ``signoff sim signoff/eupnea.toml
cm2``). We spent that margin on gain: the OTA pair is at L 3 (W 16) and the mirror at L 2
(W 20), wide enough to centre the error between the supply extremes, and CCM is 0.4 pF.
In the CI run of commit a907f61 (extracted core) the error lies between -3.2 mV and
+3.45 mV at the ten corners of the sign-off configuration and both source common modes,
and the loop keeps at least 61.8 degrees (fs_cold, schematic leaves). The second run of
``make crossings`` adds 59.1 degrees at the ss corner with res and cap low. The rows
cm_error_idle and cm_error_step hold the error at 5 mV from now on.
