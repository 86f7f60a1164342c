Checks that stopped seeing the bias block and the network once they were drawn
==============================================================================

When ed_bias and ed_rnet got their layout keys in signoff/eupnea.toml, the run
(``signoff run signoff/eupnea.toml`` at commit 0266ee4) gave no headroom figure at any
corner: ngspice found no vector @m.xbias.xmsi.msky130_fd_pr__nfet_01v8_lvt[vdsat]. Three
planted faults were also about to go silent. bias_mirror_ratio, bias_filter_on_pin and
feedback_unit_skipped patched only the xschem schematics, and a run simulates the
extracted layout of a drawn cell, so their rows would not move.

Cause
-----

The extracted netlist keeps the schematic's net names but numbers its devices afresh, and
splits MSI into its two fingers, so no probe can name the pin switch. A schematic change to
a drawn cell reaches the simulation only if the layout follows it.

Fix
---

The headroom testbench reads MSI through a replica, an nfet_01v8_lvt of the same size whose
drain, gate and source are copied from ibias, pdb and the bias block's node vbd by
voltage-controlled sources, so it loads nothing. In a schematic run (``signoff sim
signoff/eupnea.toml headroom --corner slow_cold --at vicm=0.85 --schematic``), where MSI can
still be probed by name, the replica and the probe both give msi_mv = 135.57 mV. The pair's headroom
there moved from 65.2 mV to 61.4 mV, and a run with the schematics less their wire loads
gave 59.8 mV, so the change comes from the summing nodes' capacitance and not from the
replica: the schematic network carried a 20 fF estimate of each strap to the core, while the
extracted network alone holds 3.3 fF, and the straps themselves are only in the extraction
of the whole macro. The bias faults now
patch the layout script as they patch the schematic, so the drawn block keeps its LVS match
and iq_output and ibias_pd still catch them. feedback_unit_skipped cannot be drawn as it
is, because the layout script checks that each feedback unit faces its mirror twin, so it
stays a schematic slip, and LVS refuses it.
