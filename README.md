# Eupnea-drive

Eupnea-drive is a fully differential ADC driver for the voltage and thermal telemetry ADC
of a processor, built with the 1.8 V MOS devices of SKY130. It has a closed-loop gain of
-4 and settles a 1.2 Vppd output step to 0.1% within 100 ns into 2 pF per side, from
1.62 V to 1.98 V and -40 C to 125 C. The source common mode is 0.9 V within 50 mV, and
VOCM (0.9 V) and a 20 uA bias current come from the system. A pd pin turns the whole IP
off, down to a few nA at tt, and it wakes up in under 0.6 us. An lp pin halves the bias
currents for ADC rates that do not need 100 ns settling.

The amplifier is a two-stage Miller design. Its first stage holds its own common mode by
replica bleed: MC1 and MC2 take the first-stage outputs on their gates and return current
into the source node of an oversized tail. They run at the current density of the output
devices M11 and M13, so the first-stage outputs settle at the VSG that the output stage
needs, and the output-stage current is four times the bleed with no reference of its own.
The pair's cascode gate vcn rides one regular-Vt diode (M6) above the tail node, fed by
one bias unit (M5), so the pair keeps its VDS whatever the input common mode and the
supply do, and the cascodes take up the rest of the window below vo1.

```
                 +------------------ Rf 16k ------------------+
                 |                                            |
 inp --Rin 4k----+-- vim  +---------+ vo1m +---------+ outp ---+-- 2 pF
                          | stage1  |------| stage2  |
 inm --Rin 4k----+-- vip  | MC1 MC2 |------| Cc, Rz  | outm ---+-- 2 pF
                 |        +---------+ vo1p +---------+         |
                 +------------------ Rf 16k ------------------+
                         vbn vbp  pd pdb         ^ vcmfb
 ibias --[ bias ]--+                             |
 pd, lp --[ gates ]+   [ cmfb: RCM, CCM, OTA   ]+ <- outp, outm, vocm
```

## Results

The figures below come from `make signoff` (`signoff run` on every configuration in
signoff/) at commit bc152e0 on 2026-12-26, whose tables are
build/signoff/NAME/spec/table.md. ed_core, ed_bias, ed_rnet and eupnea_drive ended SIGNOFF
PASS. eupnea ended SIGNOFF OPEN: every row was met, and the one item that failed is the
planted fault ota_header_left_out, which the cascoded OTA no longer lets through to any
row and which stays on the pending list (see Power-down). The whole-circuit rows are the
worst case over the twelve corners of signoff/eupnea.toml: the locked tt, slow, fast and
slow_cold, six crossings where an earlier run had missed (sf_hot, fs_hot, fast_hot,
fs_cold, fast_high_passives and slow_high_supply), and two for leakage at 1.98 V and 125 C
with res and cap low (fast_hot_high, ff, and fs_hot_high, fs, where the lvt PMOS devices
leak most), at the source common modes that each row names.

The Source column says what was simulated. "Extracted" means the three drawn cells,
ed_core, ed_bias and ed_rnet, each with its own extracted wiring capacitance, as every
testbench around eupnea_drive sees them (rnet holds the extracted network alone).
"Schematic core" means cm1, cm2, headroom and stage_ac, which compose the core from its
xschem leaves, with wire-load estimates taken from the extraction, around the extracted
bias block and network. "Macro" means the whole macro extracted as one netlist, with the
straps between its cells. "Model" is the Python model of python/eupnea/model.py, with its
parameters measured on the extracted cells at the same corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt: gain from the settled step, tt | -4.2 to -3.8 V/V | -3.948 | tt | extracted | met |
| function: gain, source common mode 0.85 V and 0.95 V | -4.2 to -3.8 V/V | -3.937 | fs_hot_high, 0.85 V | extracted | met |
| settling: 0.1% of a 1.2 Vppd step, both edges | 100 ns or less | 54.2 ns | sf_hot, 0.95 V | extracted | met |
| pm_differential: differential loop phase margin | 55 deg or more | 66.6 deg | fs_cold, 0.85 V | extracted | met |
| pm_cm_first: first-stage common-mode loop | 45 deg or more | 78.5 deg | fs_hot_high | schematic core | met |
| pm_cm_output: output common-mode loop | 45 deg or more | 55.8 deg | fast_high_passives | schematic core | met |
| startup: 1 us supply ramp to within 1 mV | 5 us or less | 1.38 us | slow_cold | extracted | met |
| dc_gain: loaded open-loop DC gain | 60 dB or more | 67.2 dB | fs_hot_high, 0.85 V | extracted | met |
| iq_output: M11 and M13, 30 mismatch samples a corner | 480 to 720 uA | 567.8 to 668.4 uA | slow, sample 16 (highest) | extracted | met |
| noise: input-referred at 1 MHz, 125 C | 25 nV/rtHz or less | 20.0 nV/rtHz | fs_hot | extracted | met |
| supply_current: tt, 1.8 V, 27 C | 1.8 mA or less | 1.04 mA | tt | extracted | met |
| model_settling: model against transistors on 0.1% settling | 15% or less | 14.5% (model 23.9 ns, transistors 28.0 ns) | fs_hot_high | model and extracted | met |
| thd (stretch): 1.2 Vppd, 100 kHz, slow | -70 dBc or better | -90.0 dBc | slow | extracted | met |
| offset_sigma (stretch): 30 mismatch samples | 2 mV or less | 1.69 mV | tt | extracted | met |
| headroom (project): least VDS - VDSAT in idle and the step, and VDSAT - VDS of the conducting switches | 50 mV or more | 52.8 mV | sf_hot, 0.95 V | schematic core | met |
| startup_state (project): final state after power-up | 20 mV or less | 6.3 mV | fs_hot_high | extracted | met |
| cm_error_idle (project): output common mode at rest | 5 mV either way | -2.11 mV | fs_hot_high, 0.85 V | extracted | met |
| cm_error_step (project): output common mode 100 ns after each edge | 5 mV either way | -2.06 mV | fs_hot_high, 0.85 V | extracted | met |
| stage1_gain (project): loaded first-stage gain, slow and fast | 48 dB or more | 50.0 dB | slow | schematic core | met |
| stage2_gain (project): loaded output-stage gain, slow and fast | 18 dB or more | 25.3 dB | fast | schematic core | met |
| gain_network (project): -Rf/(Rin + 50 Ohm), 3 sigma about the mean of 30 mismatch samples | -4.2 to -3.8 V/V | -3.997 to -3.913 | tt | extracted | met |
| pd_current_tt (project): vdd, vddo and ibias with pd high, tt | 1 uA or less | 0.0028 uA | tt | extracted | met |
| pd_current (project): the same at every corner | 15 uA or less | 9.77 uA | fs_hot_high | extracted | met |
| ibias_pd (project): current into the ibias pin with pd high | 0.1 uA or less | 0.0016 uA | sf_hot | extracted | met |
| wakeup (project): after 5 us of power-down | 1 us or less | 553 ns | fs_hot, 0.95 V | extracted | met |
| wakeup_short (project): after a 20 ns pd pulse | 1 us or less | 473 ns | fast_high_passives, 0.85 V | extracted | met |
| wakeup_ramp (project): pd high through the supply ramp, final state | 20 mV or less | 6.3 mV | fs_hot_high, 0.85 V | extracted | met |
| sample_error (project): ADC sampling network, 100 ns track, both reset cases | 0.15 mV or less | 0.0061 mV | fs_hot, opposite full scale | extracted | met |
| pm_light_load (project): differential margin with 0.1 pF per side | 55 deg or more | 82.9 deg | fs_hot_high | extracted | met |

The rows of the low-power mode are under Low-power mode below.

Each drawn cell and the macro also has a configuration of its own, with the locked row
that holds it (the four locked corners, and for eupnea_drive the project's corners too):

| Configuration | Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| ed_core | settling | 100 ns or less | 53.6 ns | slow, 0.95 V | extracted core | met |
| ed_bias | iq_output, 30 mismatch samples | 480 to 720 uA | 595.2 to 659.1 uA | tt | extracted bias block and core | met |
| ed_rnet | function | -4.2 to -3.8 V/V | -3.939 | fast, 0.85 V | extracted network and core | met |
| eupnea_drive | settling | 100 ns or less | 53.7 ns | sf_hot, 0.95 V | macro | met |
| eupnea_drive | peaking (project): closed-loop response over its value at 10 kHz | 0.5 dB or less | 0 dB | every corner | macro | met |
| eupnea_drive | bandwidth (stretch): -3 dB of the closed-loop response | 11 MHz or more | 30.3 MHz | sf_hot, 0.95 V | macro | met |

The locked iq_output row of ed_bias gives no corners, so signoff runs its 30 samples at tt
only. The same current with the same extracted bias block is held at tt, slow, fast and
slow_cold with 30 samples each by the whole-circuit row iq_output above. The closed loop
shows no peaking at any corner: its response falls from its value at 10 kHz, so the
largest value is the first.

The datasheet (doc/datasheet.rst) gives every row with its minimum, typical and maximum,
the error budget at the worst corner, the area of each drawn cell and the main curves, all
generated from the same run by `make datasheet`. The model and how it was checked are
described in doc/model.rst, and its runs away from the bench's load and source in
doc/model_sweeps.rst.

The low-power mode changed the circuit of the normal mode too: the cascoded output
common-mode amplifier, the cascode diode in two halves, M11, M13 and the bleed at L 0.85
and Rz at 1.85 kOhm. The table compares the run that signed off the drawn macro (commit
0feb6e3) with the run named above, both with every cell extracted, over the same twelve
corners.

| Row | Before the low-power mode (0feb6e3) | With it (bc152e0) |
|---|---|---|
| settling | 50.7 ns (sf_hot) | 54.2 ns (sf_hot) |
| pm_differential | 67.2 deg (fs_cold) | 66.6 deg (fs_cold) |
| dc_gain | 65.1 dB (fs_hot_high) | 67.2 dB (fs_hot_high) |
| iq_output | 534.3 to 663.0 uA | 567.8 to 668.4 uA |
| cm_error_idle | -4.09 mV (fs_hot_high) | -2.11 mV (fs_hot_high) |
| headroom | 60.6 mV (fs_hot_high) | 52.8 mV (sf_hot) |
| pd_current | 13.2 uA (fs_hot_high) | 9.77 uA (fs_hot_high) |
| model_settling | 9.13% (fs_cold) | 14.5% (fs_hot_high) |

The cascodes halve the output common-mode error. The power-down current is almost all
leakage of M11 and M13 at vddo (9.77 of 9.77 uA at fs_hot_high), and their longer channel
leaks less. The longer Rz costs 3.5 ns of settling at sf_hot. The model's agreement is close to its limit at fs_hot_high, where
the transistors overshoot the 0.1% band once more than the model does (failure note
"Model agreement lost to ringing at the fast corners").

ngspice finds the operating point of the testbenches with the help of an initial guess
(benches/initial_guess.spice) on the outputs and the ibias pin. Without it, at fast the
gmin steps stalled in a state that only the shunt conductance holds up, and the thd
testbench fell back to a transient operating point (failure note "Operating point at the
fast corner"). With it, idle, aol, loop, thd and response converge on the first Newton
solve, and step by source stepping.

Everything that is not built or not met yet is listed in signoff/pending, which CI
prints.

## The macro

The IP is handed over as the macro eupnea_drive, which places the three drawn cells and
joins them with straight straps. Its views:

| View | File | Made by |
|---|---|---|
| GDS | build/layout/eupnea_drive.gds | `make layout` (Magic, layout/eupnea_drive.tcl, from the GDS of the three cells) |
| LEF abstract | lef/eupnea_drive.lef | written by the same script, pins and obstructions; `make lef` copies it in, and signoff checks that it equals the one just built |
| Verilog blackbox | verilog/eupnea_drive.v | hand-written; supply pins under `USE_POWER_PINS` |
| SPICE | spice/eupnea_drive.spice | hand-written; the cells come from spice/ed_core.spice and the xschem netlists |
| extracted netlist | build/signoff/eupnea_drive/netlists/eupnea_drive.spice | `signoff run signoff/eupnea_drive.toml` (Magic, capacitance only) |
| xschem symbol | xschem/eupnea_drive.sym | hand-written; netlists to an instance of eupnea_drive with its ports in order |
| model | python/eupnea/model.py | the behavioural model, with its parameters from block simulations |

| Pin | Side | Layer | Direction | Function |
|---|---|---|---|---|
| vdd | top and bottom | metal4 rail | supply | 1.62 V to 1.98 V, first stage, common-mode loop and bias |
| vddo | top and bottom | metal4 rail | supply | output stage, tied to vdd by the user; its current is the output-stage current |
| vss | top and bottom | metal4 rail | ground | |
| inp, inm | left | metal4 | input | signal, through the 4 kOhm input resistors |
| outp, outm | right | metal4 | output | to the ADC's sampling capacitors, 2 pF per side |
| vocm | bottom | metal3 | input | output common-mode reference, 0.9 V |
| ibias | bottom | metal3 | input | 20 uA sunk into the bias diode |
| pd | bottom | metal3 | input | power-down, active high, CMOS levels of vdd |
| lp | bottom | metal3 | input | low-power mode, active high, CMOS levels of vdd; weakly pulled low inside while the bias runs |

The closed loop is inverting from inp to outp: inp drives vim through Rin, and Rf closes
outp back to vim. The rails run across the whole macro at its top and bottom edges, and
the top and bottom rails of each supply are joined by metal3 columns at the sides.

![eupnea_drive layout](doc/eupnea_drive_layout.png)

## Blocks

| Cell | Form | Contents |
|---|---|---|
| eupnea_drive | SPICE, spice/eupnea_drive.spice; drawn, layout/eupnea_drive.tcl | ed_core, ed_bias, ed_rnet |
| ed_core | SPICE, spice/ed_core.spice; drawn, layout/ed_core.tcl | ed_stage1, ed_stage2, ed_cmfb, and the ties from vo1 to the MC gates |
| ed_stage1 | xschem | pair M1, M2 with cascodes M1c, M2c (nfet_01v8_lvt), tail M0, loads M3, M4, bleed MC1, MC2, cascode bias M5 into the diode halves M6a and M6b on the tail node, lp switch MLS, vo1 pull-ups MU1, MU2 |
| ed_stage2 | xschem | M11, M13 (pfet_01v8_lvt), degenerated loads M12, M14, Cc and Rz each side |
| ed_cmfb | xschem | RCM and CCM each side, OTA with cascodes MA1c, MA2c and their bias MA6, MA7, header MH, series R and C from vcmfb to vss, vcmfb pull-down MD |
| ed_bias | xschem; drawn, layout/ed_bias.tcl | bias diode with an RC filter, vbp mirror, pd inverter, pin switch MSI, vbn and vbp clamps, the lp branch MB1b and MLP, the lp inverter and the lp pull-down MLD |
| ed_rnet | xschem; drawn, layout/ed_rnet.tcl | Rin and Rf from one 4 kOhm res_high_po unit; it also has a vss port for the resistor bodies |

Each device carries the reason for its size beside it in the schematic. Resistors are
res_high_po and capacitors cap_mim_m3_1.

## Power-down

With pd high the IP draws nothing from the system's bias source and almost nothing from
its supplies. An inverter in ed_bias makes pdb, and the level of the pin alone sets the
mode, with no logic or clock.

| Node | In power-down | Switch |
|---|---|---|
| ibias pin | open | MSI, nfet_01v8_lvt W 8 L 0.5, gate pdb, between the pin and the node vbd of MB1's drain and gate and RF |
| vbn | vss | MDN, gate pd |
| vbp | vdd | MUP, gate pdb |
| vo1p, vo1m | vdd | MU1, MU2, gate pdb |
| OTA mirror sources | open from vdd | MH, pfet_01v8 W 40 L 0.25, gate pd |
| vcmfb | vss | MD, gate pd |
| lpb | vss | MIND, gate pd, in the NOR of lp and pd that drives the lp switch of the core |

The outputs are then high-impedance, and the feedback network holds each one near its
source voltage. Leakage of M11 and M13 lifts them a little where the PMOS devices are
fast and hot: in the run named under Results the outputs rested between 0.857 V and
1.043 V, and the IP drew 0.0028 uA at tt and at most 9.77 uA (fs_hot_high), almost all of it
at vddo. pd overrides lp: with both high the currents are the same (pd_current_lp). The
wake-up time runs from pd falling until the differential output stays within 1.2 mV of its
final value and the common mode within 5 mV of vocm. It was at most 553 ns after 5 us of
power-down and 473 ns after a 20 ns pulse, at every corner and both source common modes
(extracted cells). A pd edge in the middle of an output step was run once
outside CI (doc/pd_midstep.rst): the outputs stay inside the rails and wake up normally.

![wake-up](doc/plots/wakeup.png)

The pin switch is lvt because its source sits at VGS(MB1) with 0.7 V of body bias, where a
regular-Vt switch saturates below 20 uA at slow_cold. Every testbench therefore feeds ibias
from a pfet_01v8 1:1 mirror on vdd (benches/bias_source.spice), as a system would, rather
than from an ideal source that would hide a pin that runs out of compliance.

The OTA header MH was put in because MA2 used to conduct backwards from the OTA's tail
into the grounded vcmfb. Since the OTA has cascodes, MA2c blocks that path as long as its
gate vcc, which floats in power-down, settles low, and it does in every simulation: with
MH left out the power-down current is 9.86 uA against 9.77 uA (fs_hot_high). MH stays,
because it does not rest on a floating node, but the planted fault that leaves it out no
longer moves any row and is listed as a miss in signoff/pending.

## Low-power mode

With lp high the bias currents halve, for ADC rates at which 100 ns of settling is not
needed. In ed_bias a second unit of MB1's size, MB1b, shares MB1's drain and gate and
reaches vss through the switch MLP (gate lp). With MLP on, the 20 uA of ibias splits
between MB1 and MB1b, vbn settles at VGS for 10 uA, and every mirror on vbn and vbp
halves. The replica bleed then sets the output stage near 300 uA. The ibias pin still
sinks 20 uA. Like pd, lp is a static level with no logic or clock behind it.

Two parts do not simply halve. The cascode diode is two halves, M6a and M6b, and MLS
(gate lpb) opens M6b in lp, so the diode keeps its current density and the pair keeps
its VDS. The output common-mode amplifier has cascodes (MA1c, MA2c), so it holds the
output common mode within 5 mV although M12 and M14 sit lower in VGS at half current.
An open lp pin is pulled low by MLD, a small copy of MB1 on vbn (about 0.2 uA when lp is
driven high), so a user who leaves lp unconnected gets the normal mode. lpb is a NOR of
lp and pd, so a floating lp draws nothing in power-down.

Both modes from the run named under Results (extracted unless the row says otherwise):

| Quantity | Limit | Normal | lp high |
|---|---|---|---|
| supply current, tt | 1.8 mA; 0.6 mA in lp | 1.04 mA | 0.542 mA |
| output-stage current (30 mismatch samples) | 480 to 720 uA; 240 to 360 uA in lp | 567.8 to 668.4 uA | 275.7 to 357.9 uA |
| 0.1% settling, 1.2 Vppd into 2 pF | 100 ns; 200 ns in lp | 54.2 ns (sf_hot) | 84.4 ns (sf_hot) |
| gain | -4.2 to -3.8 V/V | -3.937 (fs_hot_high) | -3.930 (fs_hot_high) |
| differential phase margin | 55 deg | 66.6 deg (fs_cold) | 68.8 deg (fs_cold) |
| first-stage common-mode loop (schematic core) | 45 deg | 78.5 deg (fs_hot_high) | 70.7 deg (fs_hot_high) |
| output common-mode loop (schematic core) | 45 deg | 55.8 deg (fast_high_passives) | 54.4 deg (fs_hot_high) |
| DC gain | 60 dB | 67.2 dB (fs_hot_high) | 62.5 dB (fs_hot_high) |
| noise at 1 MHz, 125 C | 25 nV/rtHz | 20.0 nV/rtHz (fs_hot) | 22.0 nV/rtHz (fs_hot) |
| output common mode at rest | 5 mV either way | -2.11 mV (fs_hot_high) | -3.08 mV (fs_hot_high) |
| output common mode 100 ns after a step edge | 5 mV either way | -2.06 mV (fs_hot_high) | -2.36 mV (fs_hot_high) |
| headroom (schematic core) | 50 mV | 52.8 mV (sf_hot) | 62.6 mV (fast_hot_high) |
| ADC sampling network, both reset cases | 0.15 mV | 0.0061 mV, 100 ns track | 0.0017 mV, 200 ns track |

The output-stage current with lp high comes within 2.1 uA of its 360 uA limit at fast_hot
(mismatch sample 16), where the normal mode has 52 uA to spare.

A change of lp moves vbn through RF and CF, and the currents follow.
mode_change, run at every corner with the output holding -0.4 V, measures from each lp
edge until the differential output stays within 1.2 mV of the new mode's own final value
and the common mode within 5 mV of vocm, and gives a time only if that final state lies
within 20 mV of the amplifier's own: at most 223 ns (fs_hot), against 1 us. With lp left
unconnected the output-stage current is 584.6 to 654.3 uA at every corner (lp_open_iq),
the normal mode's. The planted fault lp_switch_inverted (MLP's gate on lpb, in the
schematic and the layout alike) halves every current in the normal mode, and lp_open_iq
catches it at every corner.

## Driving the ADC's sampling network

The specification's load of 2 pF per side stands for the ADC's sampling capacitors, but
the ADC does not keep them on the outputs. Each side has a 2 pF capacitor that is
connected through a sampling switch for the track phase and disconnected while the ADC
converts, and during that hold its top plate is reset. At the start of every track the
driver shares its charge with a capacitor that still holds the reset level, and for the
rest of the conversion it sees only its wiring, which we take as 0.1 pF per side.

The sample testbench (benches/sample.sp) models that input with kit devices. It is a
model of the ADC and not part of the IP. Each side has a transmission gate of
nfet_01v8_lvt (W 20, L 0.15) and pfet_01v8_lvt (W 40, L 0.35), clocked from the supply,
and a 2 pF cap_mim_m3_1. The switches are low-Vt because a regular-Vt gate driven from
1.62 V is nearly off near 0.9 V at slow_cold. The ADC runs at 5 MS/s with 100 ns of
track (2.5 MS/s with 200 ns in lp), and the top plates are reset either to 0.9 V or to the
opposite full scale, which gives the larger kick. The driver holds a static input for
+0.6 V differential out. The figure is the error of the sampled differential value
against the driver's settled output at the end of each of five tracks, read just before
the switch opens, so the switch's own pedestal is not counted.

The kick is large. With the top plates at the opposite full scale the differential output
falls from +0.6 V to about -0.1 V, and it moves about half as far with a reset to vocm. The
driver recovers well inside the track: the worst error at the end of a track is
0.0061 mV (fs_hot, opposite full scale), against 0.15 mV, half an LSB of a 12-bit ADC on
1.2 Vppd. While the ADC converts, the light load raises the differential margin to at
least 82.9 deg (pm_light_load, fs_hot_high). The plot shows one track at slow for both
reset cases, from `make sampling-plot` at commit a8c8602 (extracted cells); the dashed
line is the 0.15 mV limit.

![track phase](doc/plots/sampling_track.png)

## Layout

Every cell is drawn by a Magic script in layout/ that places the kit's device generators
and wires them with explicit paint, so a size change is an edit of the tables at its top.
The scripts share their geometry helpers (layout/geometry.tcl). Each drawn cell passes
DRC with zero errors and matches LVS against its schematic less the estimated wire loads,
and every testbench around eupnea_drive simulates all three cells as extracted.

| Cell | Script | Matching | Area | Wiring |
|---|---|---|---|---|
| ed_core | layout/ed_core.tcl | pair and cascodes common-centroid (ABBA); MC1, MC2, M11, M13 in two mirrored 1:4 rows; M3, M4 and M5 (with MA7 between the halves of M5), M12 and M14, the OTA pair, its cascodes and its mirror each interdigitated with dummies | 26813 um2 | 1747 fF |
| ed_bias | layout/ed_bias.tcl | MB1, MB1b and MB2 common-centroid with dummies (MB1b MB1 MB2 MB2 MB1 MB1b), MB3 in a well of its own, nothing over CF | 2964 um2 | 194 fF |
| ed_rnet | layout/ed_rnet.tcl | ten units in one row with a dummy at each end, RF1 and RF2 sharing the row centre as their centroid, RIN2 and RIN1 on either side, the halves mirror images | 836 um2 | 33 fF |
| eupnea_drive | layout/eupnea_drive.tcl | places the three cells and joins them with straight straps | 47615 um2 | 2345 fF |

The areas and wiring capacitances are CELL.area_um2 and CELL.wiring_fF of each cell's own
configuration in the run named under Results.

In the core, the power-down switches have small rows of their own beside the nodes they
hold: the vo1 pull-ups MU1 and MU2 under the load row, the OTA header MH above the OTA
mirror and the vcmfb pull-down MD under the OTA cascodes. The lp switch MLS has a row
under the pair. The one-finger diodes M6a, M6b and MA6 are not in the stack at all. They
sit beside it, centred on the gaps under the pair and under the OTA cascodes, with their
bands running along the gap to the trunks, which keeps the core 15 um lower. The Miller
RC, the detector and the degeneration resistors are mirrored about the cell's axis, and
the vcmfb RC sits below. The core's ports are the top ends of vertical metal3 trunks,
mirrored about the tail trunk. The slots from outp to outm must stay under the pins of
ed_rnet, so the nets of the lower rows share a slot with a net that ends higher up (d1a
under d1, d2a under d2, ncs under va), and the script checks that the two trunks of a
slot keep the metal3 spacing. The port trunks that the macro reaches from above sit
outside outp and outm, with vocm and the supplies on the left and lpb, pd, pdb, vss, vbn
and vbp on the right. vcc, which runs from MA7 in the load row to the OTA cascodes, takes
the last slot on the right.

In the bias block, the rows of the mirrors, the clamps and the pd and lp gates form one
stack on the trunks, with RF and CF beside it. MIND, MILN and the lp pull-down MLD are
one-finger rows beside the stack, MIND under CF and the other two past the trunks on the
right, so that the block keeps the height it had before the lp NOR and sets no new height
for the macro.

In the macro, ed_rnet sits over the core, centred on the tail trunk, so the vip, vim, outp
and outm trunks run straight up into its bottom pins. vip and vim both start at the lower
of the two pair ports and are equal in length and layer, and the whole macro's extraction
gives them 37.2 fF and 38.7 fF (all of each net, inside the cells too). The core's own
extraction holds 21.3 fF and 21.9 fF of that and the network's 3.3 fF, so the straps and
their coupling to the cells add about 13 fF to each, near the 20 fF aimed
for and far from the 100 fF at which the differential margin would lose about 4 degrees
at fs_cold. The bias lines leave the core through a channel under ed_rnet and ed_bias to the right, with a vss track
under vbp and another between vbn and the pd and lpb lines, and rise into ed_bias in the
order that keeps vbn between vss and vbp. ibias, lp and pd come up the right side of the
macro from their pins and turn into ed_bias, ibias and lp into its bottom edge and pd into
its right edge. vocm and the core supplies leave to the left. The supply
rails run on metal4 across the top and the bottom, and metal3 columns at the sides join
them.

## Building and testing

The project needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice, Magic, Yosys and
`signoff`, the sign-off command installed on the build machines, which runs DRC, LVS and
the extraction of the drawn cells itself. Python 3 with NumPy and pytest runs the
extractors and the unit tests, Matplotlib draws the datasheet's curves and the plots of the
model sweeps, KLayout's Python module reads the cells' pins for the macro and draws the
layout pictures, and the Makefile installs all four from PyPI.

```
make            # netlist the schematics, draw every cell and the macro, run the step testbench at tt
make test       # unit tests, then signoff run on every configuration in signoff/
make layout     # draw ed_core, ed_bias, ed_rnet and the macro into build/layout/ (Magic), and the netlists LVS reads
make lef        # copy the macro's abstract from build/lef/ to lef/eupnea_drive.lef
make picture    # redraw doc/ed_core_layout.png and doc/eupnea_drive_layout.png from the GDS (KLayout)
make crossings  # every row at the ten crossing corners, outside CI (doc/crossings.rst)
make rz-sweep   # loop, step and model with Rz1 and Rz2 at 80% and 120%, every corner, outside CI (doc/rz_sweep.rst)
make model-sweeps  # model against transistors over load, source and step size (doc/model_sweeps.rst)
make sampling-plot # one track phase of the sampling testbench at slow (doc/plots/sampling_track.png)
make datasheet  # tables and curves of doc/datasheet.rst from a finished signoff run (COMMIT=...)
```

`.ci/run` installs make and patch if they are missing and runs `make test`. signoff's last line is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and CI passes on it.

While designing, run one bench at one corner:

```
signoff sim signoff/eupnea.toml step --corner tt
```

The testbench of a pd edge in the middle of an output step runs outside CI, from its own
configuration:

```
signoff sim sweeps/outside.toml pd_midstep --corner tt --samples 0
```

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the symbol of eupnea_drive |
| spice/ | ed_core and eupnea_drive |
| layout/ | the Magic scripts of the drawn cells and the macro, their geometry helpers, the pin table the macro reads (pins.py) and the KLayout script of the pictures |
| lef/ | the macro's abstract |
| verilog/ | the macro's blackbox for a digital top level |
| benches/ | ngspice testbenches, one per bench, and their shared fixtures, among them the operating-point guess (initial_guess.spice) |
| python/eupnea/ | extractors for settling, phase margin (Tian's method), loaded open-loop gain, THD, wake-up and mode change, and the sampled error of the ADC's sampling network, the behavioural model with its loop fit, and the model bench |
| signoff/ | the configurations (eupnea for the whole circuit with its cells extracted, ed_core, ed_bias and ed_rnet for the drawn cells, eupnea_drive for the macro), the project's corners (corners/project.toml), the drawn core's cell entry that three configurations include (cells/ed_core.toml), copies of the locked limits, and the pending list |
| tests/ | unit tests, with their own decks and a run log in tests/cases/, and the planted faults in tests/faults/ |
| sweeps/ | the configurations run outside CI (crossing corners, Rz sweep, model sweeps, the pd_midstep testbench) and the patches of the Rz sweep |
| scripts/ | the writer of the sweeps' records and the datasheet's generator |
| doc/ | the datasheet, the model, the design review, the records of the runs outside CI, and the design failures in doc/failures/ |
