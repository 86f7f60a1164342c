Eupnea-drive datasheet
======================

Eupnea-drive is a fully differential ADC driver with a closed-loop gain of -4, built with
the 1.8 V MOS devices of SKY130. It drives the sampling capacitors of a telemetry ADC (2 pF
per side) and settles a 1.2 Vppd output step to 0.1% within 100 ns from 1.62 V to 1.98 V
and -40 C to 125 C. The amplifier is a two-stage Miller design whose first stage holds its
own common mode by replica bleed, and the output common mode follows vocm through a
resistive detector and a five-transistor OTA.

.. code-block:: text

                    +------------------ Rf 16k ------------------+
                    |                                            |
    inp --Rin 4k----+-- vim  +---------+ vo1m +---------+ outp ---+-- 2 pF
                             | stage1  |------| stage2  |
    inm --Rin 4k----+-- vip  | MC1 MC2 |------| Cc, Rz  | outm ---+-- 2 pF
                    |        +---------+ vo1p +---------+         |
                    +------------------ Rf 16k ------------------+
                            vbn vbp  pd pdb         ^ vcmfb
    ibias --[ bias ]--+                             |
    pd ------[ inv ]--+   [ cmfb: RCM, CCM, 5T OTA ]+ <- outp, outm, vocm

The IP is the subcircuit eupnea_drive. It contains three drawn cells: the core ed_core (both
stages and the output common-mode loop), the bias block ed_bias with the inverter for the pd
pin, and the resistor network ed_rnet, which is one 4 kOhm res_high_po unit for each Rin and
four in series for each Rf. The macro eupnea_drive places and straps them. The 2 pF loads
in the diagram are the ADC's and are not part of the IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - First stage, common-mode loop and bias
   * - vddo
     - supply
     - equal to vdd
     - Output stage only. It must be tied to vdd outside the IP, and its current is the
       output-stage current (M11 and M13).
   * - vss
     - ground
     - 0 V
     - Sources, substrate and the bodies of the poly resistors
   * - inp, inm
     - input
     - common mode 0.85 V to 0.95 V, 0.3 Vppd differential
     - Signal, through the 4 kOhm input resistors, from a source of 50 Ohm per side
   * - outp, outm
     - output
     - vocm +- 0.3 V each (1.2 Vppd differential)
     - To the ADC's sampling capacitors, 2 pF per side
   * - vocm
     - input
     - 0.9 V
     - Output common-mode reference, a gate of the OTA's input pair
   * - ibias
     - input
     - 20 uA into the pin
     - Bias current, sunk into an NMOS diode to vss
   * - pd
     - input
     - CMOS levels of vdd
     - Power-down, active high. Its level alone sets the mode, with no logic and no clock
       in the IP.

The gain is inverting from inp to outp. With the 50 Ohm source the differential gain is
-Rf/(Rin + 50 Ohm), or -3.95, before the loop-gain error.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply, vdd and vddo
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 125 C
   * - Bias current into ibias
     - 20 uA
   * - vocm
     - 0.9 V
   * - Source common mode
     - 0.85 V to 0.95 V
   * - Source resistance
     - 50 Ohm per side
   * - Load
     - 2 pF per side

Every figure below was simulated under these conditions. The testbenches drive the
inputs with 1 ns edges.

Performance
-----------

.. include:: datasheet_tables.rst
   :start-after: .. begin run
   :end-before: .. end run

The table holds every row of the sign-off configuration of the whole circuit: the rows of
the specification, its stretch rows and the project's own rows. Min and Max are taken over
every value of the row, at every corner and at each source common mode, temperature or
mismatch sample that the row runs. Typical is the tt corner, averaged over the source
common modes or samples that the row runs there. A row that runs at other corners only has
no typical figure.

The Source column says what was simulated:

- extracted: ed_core, ed_bias and ed_rnet as drawn, each the netlist that signoff extracts
  from its layout, with its wiring capacitance. The schematic eupnea_drive only connects
  them, so the wiring between the cells is not in these figures. Every testbench around
  eupnea_drive sees this.
- extracted ed_bias and ed_rnet: the core composed from its xschem leaves, with their
  estimated wire loads, around the extracted bias block and network. cm1, cm2, headroom and
  stage_ac are built this way, because they probe nodes inside the core.
- extracted ed_rnet: the extracted resistor network alone, in the rnet testbench.
- model and extracted: the Python model of the amplifier, with its parameters from block
  simulations of the extracted cells at the same corner.

The label comes from the configuration, where a cell with a layout key is simulated as
extracted, and from the cells that each testbench instantiates. Each testbench with a row
simulates the following.

.. include:: datasheet_tables.rst
   :start-after: .. begin sources
   :end-before: .. end sources

.. include:: datasheet_tables.rst
   :start-after: .. begin performance
   :end-before: .. end performance

Each row measures the following.

.. include:: datasheet_tables.rst
   :start-after: .. begin conditions
   :end-before: .. end conditions

Drawn cells
~~~~~~~~~~~

Each drawn cell also has a sign-off configuration of its own, which runs DRC, LVS and the
extraction of its layout and judges the cell's row in the whole amplifier. The macro's
run extracts eupnea_drive as one netlist, with the straps between the cells, and judges
its settling, the peaking of the closed-loop response and, as a stretch row, its -3 dB
bandwidth. The peaking row stands in for a phase margin, because no probe can break the
loop inside one extracted netlist. A single pole settles to 0.1% in 100 ns from 11 MHz
up, which sets the bandwidth row. Worst is the figure that each run's table gives, at the
place in Where, and Values counts the figures of the row.

.. include:: datasheet_tables.rst
   :start-after: .. begin cells
   :end-before: .. end cells

Error budget
------------

The budget gives the four errors that an ADC behind the driver sees, each at the corner
where it is worst, and each also as a voltage at the output for the full 1.2 V step. The
gain error, noise and settling error come from the model (python/eupnea/model.py) with the
parameters that the model bench measured at each corner. The offset is the sigma that
the offset_sigma row judges over the fixed-seed mismatch samples of the idle testbench on
the extracted cells, and the resistor mismatch is the 3 sigma range that the gain_network
row judges over the fixed-seed samples of the rnet testbench.

- Gain error is the closed-loop gain against -4, split into its causes. The finite loop
  gain uses the loaded open-loop gain of the aol testbench. The drawn resistor ratio is the
  ratio of Rf to Rin at the corner with no mismatch. The source term is the 50 Ohm source,
  which adds to Rin and so lowers the gain by about 1.2% at nominal resistance, by design.
  The drawn total is the model's closed-loop gain with all three, against -4. The resistor
  mismatch is half the 3 sigma range of the network gain -Rf/(Rin + 50 Ohm) that the
  gain_network row judges, relative to its mean, and a third of that as sigma. The last
  line adds 3 sigma of it either way to the drawn total.
- Offset is 3 sigma of the amplifier's input offset at the corner where offset_sigma is
  judged, over the feedback factor at the output, and over the closed-loop gain at the
  input pins.
- Noise is the input-referred spectrum with the resistors and the source, integrated over
  the ADC band.
- Settling error is what is left of the step 100 ns after the edge, as a fraction of the
  step, from the model's step response. The transistor figure of the same corner comes
  from the step that the model bench runs on the extracted cells.

.. include:: datasheet_tables.rst
   :start-after: .. begin budget
   :end-before: .. end budget

The gain error and the offset are static and can be calibrated by the ADC. The noise and
the settling error cannot.

Curves
------

The step response is easiest to read as the error against the settled value, on a log
scale. A ring shows as a sharp dip where the output crosses its final value, followed by a
second hump. The step is settled once the curve stays below the 0.1% line.

.. include:: datasheet_tables.rst
   :start-after: .. begin step-plot
   :end-before: .. end step-plot

The loop gain is measured by Tian's method at both outputs, with the probe between the
core and the feedback network, so the input pole and the load are in the loop.

.. include:: datasheet_tables.rst
   :start-after: .. begin loop-plot
   :end-before: .. end loop-plot

The input-referred noise is flat across most of the ADC band. Flicker noise lifts it at the
low end, and above the closed-loop bandwidth the input-referred figure climbs because the
gain falls away.

.. include:: datasheet_tables.rst
   :start-after: .. begin noise-plot
   :end-before: .. end noise-plot

Model against transistors
-------------------------

The model's linear part uses the measured loop gain T(jw), and its slewing uses the
measured slew rates, so the 0.1% settling time comes out of one loop. The specification
wants it within 15% of the extracted transistors. The table gives both settling times at
every corner, as the model bench printed them. The transistor figure comes from the step
that the model bench runs on the extracted cells, and err_pct is the one that signoff
judged in the model_settling row.

.. include:: datasheet_tables.rst
   :start-after: .. begin agreement
   :end-before: .. end agreement

Load and step size
------------------

The model bench was also run away from the bench's own 2 pF load, 50 Ohm source and
1.2 Vppd step, with its parameters measured again at each point (``make model-sweeps``, run
at commit e413a8f on the extracted cells, whose tables are in model_sweeps.rst). With the
load from 1 pF to 4 pF per side the model stays within 15% of the transistors at tt and
slow. Its largest gap, 13.4% at tt with 3 pF, comes where the step rings across the 0.1%
band, so a small change in the ring moves the settling time by a whole cycle. The
settling times of both, model and transistors, against the load in pF:

.. image:: plots/model_load.png
   :alt: settling time against load, model and transistors

The same run moves the input step of the step testbench from 25 mV to 400 mV, which is
0.1 Vppd to 1.6 Vppd at the output, at tt and slow. A larger step slews for longer, and
the model's gap grows with it to 7.9% at slow with the largest step:

.. image:: plots/model_step_size.png
   :alt: settling time against the input step, model and transistors

Power-down
----------

The pd pin turns the whole IP off. It is a CMOS input on the vdd supply and is active
high. An inverter in ed_bias makes pdb, and both pd and pdb go to the core. No logic and no
clock are involved, so the mode follows the level of the pin at any time, and pd must be
held low for normal operation.

While pd is high, the switches below open the bias path or hold a node at a rail:

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 12 24

   * - Node
     - With pd high
     - Switch
     - Cell
     - Devices turned off
   * - ibias pin
     - open
     - MSI (nfet_01v8_lvt, gate pdb), between the pin and the node of MB1's drain and gate,
       which is also the end of RF
     - ed_bias
     - the current from the system's bias source
   * - vbn
     - vss
     - MDN (nfet_01v8, gate pd)
     - ed_bias
     - M0, MA5, MB2
   * - vbp
     - vdd
     - MUP (pfet_01v8, gate pdb)
     - ed_bias
     - M3, M4, M5, MB3
   * - vo1p, vo1m
     - vdd
     - MU1, MU2 (pfet_01v8, gate pdb)
     - ed_stage1
     - M11, M13, MC1, MC2
   * - OTA supply
     - open
     - MH (pfet_01v8 header, gate pd), between vdd and the sources of the OTA mirror MA3
       and MA4
     - ed_cmfb
     - the OTA
   * - vcmfb
     - vss
     - MD (nfet_01v8, gate pd)
     - ed_cmfb
     - M12, M14

The ibias switch sits on the pin side of RF. A switch in MB1's drain alone would leave RF
carrying the bias current from the pin into the vbn pull-down. The OTA has its own header
because pulling vcmfb low does not stop it. MA2 would conduct backwards from vocm, and
current would flow from vdd through the mirror into the pull-down. The vo1 pull-ups keep
the first-stage outputs from floating. MSI and MH conduct in normal operation, so the
headroom row includes them.

With M11, M13, M12 and M14 all off, the outputs are high-impedance. The feedback network
then holds each output near the voltage of its source, outp through Rf and Rin towards the
source at inp and outm towards the source at inm. Leakage of the off output devices pulls
them away from it a little. The pd testbench holds the inputs at the static levels
that give -0.4 V at the output in normal operation.

.. include:: datasheet_tables.rst
   :start-after: .. begin power-down
   :end-before: .. end power-down

Wake-up
~~~~~~~

The wake-up time runs from the falling edge of pd until the differential output stays
within 1.2 mV (0.1% of the 1.2 Vppd full scale) of its final value and the output common
mode stays within 5 mV of vocm. The input is static and sets -0.4 V at the output, and the
final value is the mean of the last 100 ns before pd rises again. A time is given only when
that final state is within 20 mV of the amplifier's own, because an output stuck at a rail
would also stop moving.

The wake testbench releases pd three times in one transient at both source common modes:
after pd has been held high through the supply ramp, after a long power-down, and after a
short pd pulse from normal operation. The wakeup and wakeup_short rows judge the time after
the second and third release. After the supply ramp the wakeup_ramp row judges the final
state.

The wake-up starts with the bias. Once MSI closes, the bias current charges CF and the
gates on vbn, vbp follows through MB2, and vo1 stays near vdd until vbp has come down. In a
copy of the wake testbench that also saves vbn, vbp and vo1p (schematic, ``signoff sim`` at
slow_cold with a 0.95 V source common mode) the outputs began to move about 150 ns after the
release and settled about 200 ns later. vbn itself took about 460 ns to come within 0.1% of
its final value, so the closed loop settles well before the bias is exact.

.. include:: datasheet_tables.rst
   :start-after: .. begin wake-up
   :end-before: .. end wake-up

.. include:: datasheet_tables.rst
   :start-after: .. begin wakeup-plot
   :end-before: .. end wakeup-plot

Layout
------

Each cell is drawn in Magic by its own script under layout/, and the macro eupnea_drive
places the three of them and straps them together (layout/eupnea_drive.tcl). The area,
wiring capacitance and the DRC and LVS results of each come from its own run.

.. include:: datasheet_tables.rst
   :start-after: .. begin area
   :end-before: .. end area

.. figure:: eupnea_drive_layout.png

   The macro eupnea_drive, from the GDS that ``make layout`` writes (``make picture``).

The core fills the lower part of the macro. ed_rnet is placed over it with its own axis
on the core's tail trunk, half-way between the vip and vim trunks, so the vip, vim, outp
and outm trunks run straight up into the network's bottom pins on metal3. The vip and vim
trunks both start from the lower of the two ports, so they have the same length on the same
layer. ed_bias sits to the right of ed_rnet in the same row.

Between the core's top edge and that row is a channel of metal4 tracks. The bias lines
(vbp, vbn, pdb and pd) turn to the right there and rise to the bottom pins of ed_bias. A
wide vss track runs below vbp, and a second vss track separates vbn from the pd lines.
vocm and the core's supplies vdd and vddo turn to the left.

The rails vddo, vdd and vss run on metal4 across the top and the bottom of the macro, and
metal3 columns at the sides join each top rail to its bottom rail, vdd and vddo on the left
and vss on the right. The pins are on the edges as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Pin
     - Layer
     - Edge
   * - inp, inm
     - metal4
     - left, into ed_rnet
   * - outp, outm
     - metal4
     - right, above the cells, outp over outm
   * - vocm, ibias, pd
     - metal3
     - bottom
   * - vdd, vddo, vss
     - metal4
     - rails at top and bottom, across the full width

The summing nodes vip and vim are the nets that the feedback network and the input pair
share. A difference in their capacitance unbalances the two halves of the loop at high
frequency. Their totals come from the extraction of the whole macro, over every capacitor that
touches each net.

.. include:: datasheet_tables.rst
   :start-after: .. begin summing-nodes
   :end-before: .. end summing-nodes

.. figure:: ed_core_layout.png

   The drawn core ed_core, from the GDS that ``make layout`` writes (``make picture``).

The pair and its cascodes are common-centroid rows with dummies at both ends. MC1, MC2,
M11 and M13 share two mirrored rows (M13 M11 M11 M13, MC1 MC2, M13 M11 M11 M13, with the
bleed devices swapped in the second), so the 1:4 replica ratio and the bleed pair sit on the
axis. The Miller RC, the detector and the degeneration resistors are mirrored about the
same axis. The power-down switches are drawn in small rows beside the nodes they hold (the
vo1 pull-ups under the first-stage loads, the OTA header above the OTA mirror and the vcmfb
pull-down under the OTA pair).

Regenerating the tables
-----------------------

The tables, the run statement and the curves are written into datasheet_tables.rst and
plots/ by ``make datasheet``, which runs scripts/datasheet.py on a finished sign-off run of
every configuration, in build/signoff/eupnea and in the folders of ed_core, ed_bias, ed_rnet
and eupnea_drive beside it. The script checks that the committed inputs of every run match
the commit it names (HEAD, or ``make datasheet COMMIT=...``). The statistics of mismatch
samples, err_pct, the phase margins and wake-up times in the curves and the worst figure
of each drawn cell's row are taken from signoff's values and tables as they are. The
split of the power-down current by pin, the settling times in the model table and the
output levels come from what the testbenches printed in their run folders. It stops with
an error on a missing or garbled report, values file, table, extracted netlist or run
folder.
