Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small nodal
models, and nothing was simulated. A second reading of the plan added D1 and D2, and a
review of the first circuit, with its simulations in hand, added F1 to F3. The table keeps
each failing case, how bad it was, what we did, and the bench or run that covers it now.
The power-down mode went through a review of its own, with the built schematics in hand,
which added P1 to P4, and the drawing of the whole macro one more, which added S1. The
low-power mode added L1 to L3. A case whose cover is not built yet is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow_cold with a 0.95 V source common mode: pfet_01v8 replica and output devices put
       vo1 near 0.35 V, on top of the tail node, so the pair drops into triode and the
       rising output stalls.
     - blocking
     - MC1, MC2, M11, M13 and the OTA mirror are pfet_01v8_lvt. The headroom conditions use
       VDSAT and include the 0.12 V overdrive of the step.
     - headroom bench, project row of 50 mV or more at every corner and both source common
       modes, through idle and a full-scale step. step and aol at slow_cold with 0.95 V.
   * - R2
     - dc_gain at slow: the lvt pair's gm/gds is near 75 at any length, so an uncascoded
       first stage leaves the amplifier at 53 to 58 dB.
     - blocking
     - The pair is cascoded by M1c and M2c from vcn, and M3 and M4 are long.
     - aol at every corner and both source common modes (locked row). The stage_ac
       testbench prints each stage's loaded gain and the gm and gds of the main devices,
       and holds them to the project rows stage1_gain (48 dB) and stage2_gain (18 dB) at
       slow and fast.
   * - R3
     - cm2 at every corner: vo1 held at about 1/gm_MC makes the output common-mode node see
       about 7 pF per side, and a plain 5T OTA with vcmfb as a second high-impedance node
       gives about 30 degrees.
     - blocking
     - A series R and C from vcmfb to vss (10 kOhm res_high_po, 2 pF) puts a zero below the
       crossover.
     - cm1 and cm2 at every corner (locked rows), startup at every corner. ``make
       crossings`` runs them once at the passive crossings as well.
   * - R4
     - slow_cold: a pfet_01v8 OTA mirror leaves the diode-side input device at 0 to 0.1 V
       of VDS, and the 5 mV output common-mode budget needs 40 dB of OTA gain.
     - serious
     - lvt mirror. The OTA devices join the headroom table.
     - headroom rows for MA1, MA2, MA4 and MA5. The output common-mode error is held to
       5 mV by the project rows cm_error_idle and cm_error_step (F2).
   * - R5
     - cm1 and cm2: the MC gates and vcmfb are inside the leaves, so a deck around
       eupnea_drive has nowhere to put a series probe.
     - serious
     - MC gate ports vmcp and vmcm on ed_stage1, tied in ed_core. cm1 and cm2 compose the
       core from its leaves with the probe in those ties or in vcmfb.
     - unit test that the composed cores of cm1, cm2 and loop equal ed_core and
       eupnea_drive apart from the probe.
   * - R6
     - dc_gain: a Tian probe at the outputs returns A beta, so a 68 dB amplifier would print
       54 dB.
     - serious
     - gain_db is v(outp,outm) over v(vip,vim) in the closed loop at 1 Hz.
     - unit test with A = 1000 and beta = 0.202 that must give 60.0 dB.
   * - R7
     - iq_output and pm_differential: the VSD difference between MC (drain on the tail
       node) and M11 (drain at 0.9 V) leaves I11 about 15% short of 4 Ix at L 0.5 um,
       and a longer L at high gm/Id makes vo1 too slow.
     - serious
     - M11, M13 and MC at L 0.75 um (0.85 um since the low-power mode, see L2) and moderate
       gm/Id. The remaining 9% shortfall is
       absorbed in the tail current, and the cascode under MC was not needed.
     - iq_output with 30 samples at every corner (locked), loop at every corner.
       ``make rz-sweep`` runs loop, step and the model bench outside CI with Rz1 and Rz2 at
       80% and 120% at every corner, and writes the Nulling resistor sweep page.
   * - R8
     - model_settling: near a ring crossing the 0.1% time of a two-pole fit moves by 15%
       or more per degree of margin.
     - serious
     - The model drives the whole measured T(jw), fitted as a sum of poles, through the
       pair's tanh law, so the linear tail starts from the state that slewing leaves. The
       plan's 70 degree target was not held everywhere (66.0 degrees at fs_cold, extracted
       core, in the CI run of commit 33f2881), so the model must stay accurate near a
       ring crossing. In that run its worst gap to the transistors was 8.0% at fast_hot.
     - model_settling at every corner (locked, 15%). tests/test_model.py runs a two-pole
       loop half a degree either side of the margin where the first undershoot touches
       0.1% and compares the model with the closed-form response. ``make rz-sweep``
       records the model against the transistors at every corner with Rz1 and Rz2 at 80%,
       100% and 120%, and ``make model-sweeps`` over load, source resistance and step size.
   * - R9
     - noise at slow: res_high_po with its temperature coefficient puts the resistors at
       16.4 nV/rtHz, about 19 in all.
     - minor
     - Budget corrected, still under 25.
     - noise at every process corner at 125 C (locked).
   * - R10
     - step: the plan expected uneven slewing and a common-mode jump. Both sides slew at
       the same rate and the bleed total holds.
     - minor
     - Text corrected.
     - step prints the output common-mode error 100 ns after each edge.
   * - D1
     - The rows that the specification wants on the extracted core (settling, differential
       phase margin, DC gain, the model comparison) sit in a configuration of kind models
       and are judged on the schematic. Layout capacitance could push settling past
       100 ns while the row still passes.
     - serious
     - ed_core, ed_bias and ed_rnet are drawn, and signoff/eupnea.toml gives each its
       layout key, so every testbench around eupnea_drive (step, loop, aol, idle, noise,
       startup, thd) simulates all three extracted. cm1, cm2, headroom and stage_ac
       compose the core from its schematic leaves, whose wire-load estimates come from the
       extraction, around the extracted bias block and network. Each drawn cell has a
       configuration of kind analog that holds it to DRC, LVS and one row.
     - settling, pm_differential and dc_gain (locked) on the extracted cells at every
       corner; signoff/ed_core.toml, ed_bias.toml and ed_rnet.toml (drc, lvs, pex, one row
       each, and planted layout faults in the core and the network).
   * - D2
     - startup: an amplifier that powers up with both outputs at a rail stops moving soon
       after the ramp, and the time to within 1 mV of the final values still passes.
     - serious
     - The bench checks the final state first. It gives a time only when the differential
       output is within 20 mV of -0.4 V and the common mode within 20 mV of vocm.
     - startup_state, a project row of 20 mV or less. A unit test runs the bench on a
       stand-in stuck at the rail and on a healthy one.
   * - F1
     - Skewed corner sf, 125 C, 1.62 V (res and cap high) with a 0.95 V source common
       mode: the headroom bench left M1 and M2 2.8 mV of VDS - VDSAT (67 mV at 0.85 V).
       vcn was fixed against vdd while the tail follows the input common mode, so the
       pair alone paid for every rise of the input, and the step's 0.12 V overdrive came
       on top.
     - serious
     - vcn is made in ed_stage1 by one bias unit (M5) through a regular-Vt diode (M6)
       sitting on the tail node, so the pair keeps its VDS at any input common mode and
       supply. MC1, MC2, M11 and M13 are twice as wide, which lifts vo1 and widens the
       window that the pair and its cascodes share. M0 gained the bias unit that M6
       returns. The vcn branch and port of ed_bias are gone. This changes the plan's
       bias section.
     - headroom (project row, 50 mV) at the corner sf_hot of the sign-off configuration,
       which we added for it, and at every other corner and both source common modes.
   * - F2
     - Output common-mode error of -8.8 mV at ss, 125 C, 1.98 V in idle and -8.4 mV at fast
       in the step, against the plan's 5 mV. The OTA's mirror diode sits at vdd - VSG
       while its output sits at vcmfb, and 30 dB of OTA gain turns that into millivolts.
       A longer OTA had cost the output common-mode loop its margin.
     - serious
     - OTA pair at L 3 and mirror at L 2 for gain, the mirror wide enough to centre the
       error between the supply extremes. M12 and M14 at L 0.5 (W 36), so the vcmfb pole
       moves from about 20 MHz, under the loop crossover, to well above it. CCM doubled
       to 0.4 pF.
     - cm_error_idle and cm_error_step (project rows, 5 mV either way) at every corner and
       both source common modes, with pm_cm_output (locked) at every corner.
   * - F3
     - The extractor modules: tian.py opened with a long tutorial, and wrdata.py parsed by
       hand what numpy.loadtxt reads.
     - minor
     - The probe usage moved to the page on the Tian probe. read_wrdata uses
       numpy.loadtxt and keeps its checks of column count, scale, finite values and a
       garbled file.
     - unit tests of both modules (tests/test_tian.py, tests/test_wrdata.py).
   * - P1
     - Every corner with pd high: vcmfb is pulled to vss while vocm and the detector stay
       near 0.9 V, so MA2 conducts backwards from the OTA's tail node into vcmfb and about
       0.1 mA flows from vdd through MA3, MA1, MA2 and MA4 into the pull-down. Gating the
       OTA's tail alone stops none of it.
     - blocking
     - A PMOS header MH (pfet_01v8, W 40, L 0.25, gate pd) between vdd and the sources of
       MA3 and MA4, drawn in the core. It drops a few mV at the OTA's 40 uA.
     - pd_current_tt and pd_current (project rows) at every corner, with vdd, vddo and the
       ibias pin printed apart by the pd testbench. The header joins the headroom table as
       mh_mv (VDSAT - VDS), and cm_error_idle, cm_error_step and pm_cm_output run with it.
   * - P2
     - Every corner with pd high: RF joins the pin to vbn, so a switch in MB1's drain alone
       leaves the system's 20 uA flowing through RF into the vbn pull-down.
     - serious
     - The pin switch MSI sits between the pin and a node of its own (vbd) that carries MB1's
       drain and gate and the end of RF.
     - ibias_pd (project row, 0.1 uA) at every corner. The planted fault
       bias_filter_on_pin joins RF to the pin again and must fail ibias_pd.
   * - P3
     - slow_cold in normal operation: the pin switch's source sits at VGS(MB1) with about
       0.7 V of body bias, so a small regular-Vt NMOS saturates below 20 uA. An ideal bench
       source hides it by raising the pin.
     - serious
     - The switch is an nfet_01v8_lvt, W 8, L 0.5, with its leakage counted in ibias_pd.
       Regular-Vt devices of W/L 27 and 107 both saturated at slow_cold in simulation
       (failure note "Bias pin switch in saturation at slow_cold").
     - headroom (project row) with the switch as msi_mv (VDSAT - VDS, 50 mV or more) at every
       corner, where the testbench also prints the pin voltage and the switch drop.
       iq_output and every other row run with a compliant bias source.
   * - P4
     - pd and wake testbenches: an ideal 20 uA source on a pin whose switch is open forces
       the pin to volts or fails to converge, puts 20 uA into the supply current and starts
       the wake-up from a state that no system makes.
     - serious
     - Every testbench feeds ibias from a pfet_01v8 1:1 mirror on vdd whose reference is an
       ideal 20 uA into its diode (benches/bias_source.spice). The pin current is read
       through a 0 V source and the mirror's own supply current apart from the IP's.
     - pd at every corner. tests/test_pd_bench.py runs the pd testbench on a stand-in with
       the pin tied to ground, which must fail both pd_current and ibias_pd.
   * - S1
     - The macro at fs_cold, where the differential loop crosses over near 38 MHz: each
       100 fF on a summing-node strap costs about 4 degrees of margin, so 100 fF per side
       leaves about 62 degrees, and no phase-margin row would see the straps, since the
       loop bench composes the amplifier from its cells.
     - minor
     - ed_rnet sits over the core, centred on its tail trunk, so the vip and vim trunks run
       straight up into it. Both start at the lower of the two pair ports and are equal in
       length and layer (metal3). The extracted capacitance of each net is given in the
       datasheet.
     - peaking (project row, 0.5 dB or less) of the closed-loop response of the extracted
       macro at every corner and both source common modes, with its -3 dB bandwidth
       printed beside it (signoff/eupnea_drive.toml), and the locked settling row on the
       same netlist.
   * - L1
     - lp high at ff, 1.98 V, 125 C: M12 and M14 at half current sit lower in VGS, so the
       5T OTA's output sits about 0.68 V below its diode and the output common mode ends
       about -6.5 mV from vocm (schematic, before the fix).
     - serious
     - MA1c and MA2c (nfet_01v8_lvt) cascode the OTA pair, so both pair drains sit at one
       voltage whatever vcmfb does. Their gate comes from a quarter bias unit (MA7 on vbp)
       through a regular-Vt diode MA6 on ns, as M5 and M6 do in the first stage. The mirror
       was widened and the pair shortened to keep the cascodes' headroom at sf_hot and
       fast_hot_high (failure note "Output common-mode error in the low-power mode").
     - cm_error_idle_lp and cm_error_step_lp at every corner and both source common modes,
       pm_cm_output_lp, and MA1c and MA2c in the headroom table.
   * - L2
     - lp high at slow and slow_cold with a 0.85 V source common mode: a halved M6 leaves M1
       about 42 mV of VDS - VDSAT during the step.
     - serious
     - M6 is two halves, M6a and M6b, and MLS (gate lpb) opens M6b in lp, so the diode
       keeps its current density. MLS and MLP join the headroom table, each in the mode in
       which it conducts. The first extracted run found one more case: M3 and M4 at
       43.3 mV during the step at fs_hot_high with lp high, where vo1 rises as M11 or M13
       turns off. M11, M13 and the bleed went to L 0.85 and the diode halves to L 0.5
       (failure note "First-stage loads in triode during a step in the low-power mode").
     - headroom_lp at every corner and both source common modes, through idle and a
       full-scale step.
   * - L3
     - lp left open: MLP half on leaves every current near 56% of normal.
     - minor
     - MLD, a small copy of MB1 on vbn, pulls lp low with about 0.2 uA. A device with its
       gate at vdd would need hundreds of um of channel to stay under 1 uA. In power-down
       MLD is off, so lpb is a NOR of lp and pd and draws nothing from a floating lp.
     - lp_open_iq (project row at every corner, the output-stage current within the normal
       mode's band with nothing on lp) and the lp pin current that the idle testbench
       prints (lp_ua).
