# Eupnea-drive

Eupnea-drive is a fully differential ADC driver for the voltage and thermal telemetry ADC
of a processor, built with the 1.8 V MOS devices of SKY130. It has a closed-loop gain of
-4 and settles a 1.2 Vppd output step to 0.1% within 100 ns into 2 pF per side, from
1.62 V to 1.98 V and -40 C to 125 C. The source common mode is 0.9 V within 50 mV, and
VOCM (0.9 V) and a 20 uA bias current come from the system.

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
                         vbn vbp                 ^ vcmfb
 ibias --[ bias ]                                |
                       [ cmfb: RCM, CCM, 5T OTA ]+ <- outp, outm, vocm
```

## Results

Every figure below comes from the schematic (xschem netlists with the kit's junction
areas and estimated wire loads), from the run of `make test` on 2026-12-25, whose
`signoff run signoff/eupnea.toml` wrote them to build/signoff/eupnea/spec/table.md. Each
row is the worst case over the corners tt, slow (ss, 1.62 V, 125 C), fast (ff, 1.98 V,
-40 C) and slow_cold (ss, 1.62 V, -40 C), at the source common modes the row names.
Nothing has been drawn or extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: gain from the settled step, tt | -4.2 to -3.8 V/V | -3.948 | tt | met |
| function: gain, source common mode 0.85 V and 0.95 V | -4.2 to -3.8 V/V | -3.939 | fast, 0.85 V | met |
| settling: 0.1% of a 1.2 Vppd step, both edges | 100 ns or less | 47.5 ns | slow, 0.95 V | met |
| pm_differential: differential loop phase margin | 55 deg or more | 70.2 deg | fast, 0.85 V | met |
| pm_cm_first: first-stage common-mode loop | 45 deg or more | 83.9 deg | fast | met |
| pm_cm_output: output common-mode loop | 45 deg or more | 59.1 deg | fast | met |
| startup: 1 us supply ramp to within 1 mV | 5 us or less | 1.11 us | slow | met |
| dc_gain: loaded open-loop DC gain | 60 dB or more | 74.6 dB | slow, 0.95 V | met |
| iq_output: M11 and M13, 30 mismatch samples a corner | 480 to 720 uA | 664.7 uA | slow, sample 18 | met |
| noise: input-referred at 1 MHz, 125 C | 25 nV/rtHz or less | 20.0 nV/rtHz | slow | met |
| supply_current: tt, 1.8 V, 27 C | 1.8 mA or less | 1.07 mA | tt | met |
| model_settling: model against transistors | 15% or less | | | pending (no model yet) |
| thd (stretch): 1.2 Vppd, 100 kHz, slow | -70 dBc or better | -86.0 dBc | slow | met |
| offset_sigma (stretch): 30 mismatch samples | 2 mV or less | 1.31 mV | tt | met |
| headroom (project): least VDS - VDSAT in idle and the step | 50 mV or more | 65.5 mV | slow_cold, 0.95 V | met |
| startup_state (project): final state after power-up | 20 mV or less | 8.4 mV | fast | met |

The specification wants settling, the differential phase margin, the DC gain and the
model comparison on the extracted core. Until ed_core is drawn those figures are the
schematic's. Everything that is not built or not met yet is listed in signoff/pending,
which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V, first stage, common-mode loop and bias |
| vddo | supply | output stage, tied to vdd by the user; its current is the output-stage current |
| vss | ground | |
| inp, inm | input | signal, through the 4 kOhm input resistors |
| outp, outm | output | to the ADC's sampling capacitors, 2 pF per side |
| vocm | input | output common-mode reference, 0.9 V |
| ibias | input | 20 uA sunk into the bias diode |

The closed loop is inverting from inp to outp: inp drives vim through Rin, and Rf closes
outp back to vim.

## Blocks

| Cell | Form | Contents |
|---|---|---|
| eupnea_drive | SPICE, spice/eupnea_drive.spice | ed_core, ed_bias, ed_rnet |
| ed_core | SPICE, spice/ed_core.spice; drawn, layout/ed_core.tcl | ed_stage1, ed_stage2, ed_cmfb, and the ties from vo1 to the MC gates |
| ed_stage1 | xschem | pair M1, M2 with cascodes M1c, M2c (nfet_01v8_lvt), tail M0, loads M3, M4, bleed MC1, MC2, cascode bias M5, M6 on the tail node |
| ed_stage2 | xschem | M11, M13 (pfet_01v8_lvt), degenerated loads M12, M14, Cc and Rz each side |
| ed_cmfb | xschem | RCM and CCM each side, 5T OTA, series R and C from vcmfb to vss |
| ed_bias | xschem | bias diode with an RC filter, vbp mirror |
| ed_rnet | xschem | Rin and Rf from one 4 kOhm res_high_po unit; it also has a vss port for the resistor bodies |

Each device carries the reason for its size beside it in the schematic. Resistors are
res_high_po and capacitors cap_mim_m3_1.

## Layout

![ed_core layout](doc/ed_core_layout.png)

ed_core is drawn by a Magic script (layout/ed_core.tcl) that places the kit's device
generators and wires them with explicit paint, so a size change is an edit of the tables
at its top. The pair and its cascodes are common-centroid rows (ABBA) with dummies at
both ends. MC1, MC2, M11 and M13 share two mirrored rows, each M13 M11 M11 M13, MC1 MC2,
M13 M11 M11 M13 with the bleed devices swapped in the second, so the 1:4 replica ratio
and the bleed pair both sit on the axis. M3, M4 and M5 share one row, as do M12 and M14,
the OTA pair and the OTA mirror, each interdigitated with dummies. The Miller RC, the
detector and the degeneration resistors are mirrored about the cell's axis, and the
vcmfb RC sits below. The drawn core measures AREA_UM2 um2 (ed_core.area_um2 in the run
of `make test` named under Results), with zero DRC errors and an LVS match.

## Building and testing

The project needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice, Magic and `signoff`,
the sign-off command installed on the build machines, which runs DRC, LVS and the
extraction of the drawn core itself. Python 3 with NumPy and pytest runs the
extractors and the unit tests, and the Makefile installs those two from PyPI.

```
make            # netlist the schematics and run the step testbench at tt
make test       # unit tests, then signoff run on every configuration in signoff/
make layout     # draw ed_core into build/layout/ed_core.gds (Magic), and the netlists LVS reads
make picture    # redraw doc/ed_core_layout.png from the GDS (KLayout, with $PYTHON_EXE)
make crossings  # every bench once at the crossing corners, outside CI (doc/crossings.rst)
make rz-sweep   # loop and step with Rz1 and Rz2 at 80% and 120%, every corner, outside CI
```

`.ci/run` installs make and patch if they are missing and runs `make test`. signoff's last line is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and CI passes on it.

While designing, run one bench at one corner:

```
signoff sim signoff/eupnea.toml step --corner tt
```

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | ed_core and eupnea_drive |
| layout/ | the Magic script of ed_core and the KLayout script of its picture |
| benches/ | ngspice testbenches, one per bench, and their shared fixtures |
| python/eupnea/ | extractors for settling, phase margin (Tian's method), loaded open-loop gain and THD |
| signoff/ | the configurations (eupnea for the whole circuit, ed_core for the drawn core), copies of the locked limits, and the pending list |
| tests/ | unit tests, with their own decks in tests/cases/, and the planted faults in tests/faults/ |
| scripts/ | the crossing and Rz sweeps behind `make crossings` and `make rz-sweep` |
| doc/ | design review, the Tian probe, the crossing and Rz sweep records (generated), the layout picture, and a note for each design failure met so far |
