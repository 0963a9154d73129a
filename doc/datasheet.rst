.. ============================================================================
.. datasheet.rst            Dinlo datasheet
.. ============================================================================

==========================================
Dinlo 1.2 V memory-rail LDO, IHP SG13G2
==========================================

1. Description
==============

Dinlo is a trimmed, capacitor-stable low-dropout regulator hard macro for
the 1.200 V rail of a microcontroller's embedded memory array. It runs from
2.7 V to 3.6 V over -40 C to 105 C and supplies 10 uA to 5 mA into an array
of about 1 nF behind its grid resistance, with no capacitor of its own at
the output. Every device is an sg13_hv transistor or a kit passive.

A flipped voltage follower (FVF) drives the pass device and forms the fast
loop. Its input device M1 senses the output at its source, and an NMOS
common-gate device carries the error current from node X to the pass gate
Y, so X stays at a fixed level and its current sink never starves at heavy
load. A PMOS level shifter at the current density of M1 drives the gate of
M1 from VCTRL, so the V_SG of M1 cancels and VOUT follows VCTRL. A
folded-cascode error amplifier (EA) compares the divided output with the
0.600 V reference and integrates on C_CTRL, which forms the slow outer loop
and removes the load error. A droop detector pulls Y down on a fast load
step, and a clamp driven from X holds VOUT on the release. A 5-bit trim
moves the divider tap in 3 mV steps.

2. Block diagram
================

The regulator is built from the following blocks, each drawn as a leaf
cell (the level shifter and the FVF together as ``dinlo_core``).

::

   VREF --Rsrc--+                       VIN
                |                        |
            +---v----+  VCTRL  +---------+-------------------------+
   FB ----->|  EA    |-------->| level shifter: M_LS, I_LS -> VG   |
     ^      | C_CTRL |         | FVF: M1 (source VSENSE, gate VG)  |
     |      +--------+         |      X -> M2 (common gate) -> Y   |
     |                         |      Y -> pass device -> VOUT     |
     |      +--------+         |      R_Z, C_Z, M_Z on Y           |
     +------|divider |<--VOUT--|      droop pull-down, X clamp     |
            | 32 taps|         +-----------------------------------+
   TRIM --->| rhigh  |          dinlo_core (drawn)
            +--------+
   EN ----> bias (beta multiplier with start-up)

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - ``dinlo_bias``
     - Beta-multiplier bias with start-up injector and enable, 1 uA units
   * - ``dinlo_ea``
     - Folded-cascode EA with 3:1 recycling, integrating on C_CTRL (20 pF)
   * - ``dinlo_shift``
     - V_SG-cancelling PMOS level shifter, I_LS = I1 / 20, C_VG 3 pF
   * - ``dinlo_fvf``
     - FVF driver, common-gate stage, pass device (600 um by 0.4 um), R_Z C_Z
       network, droop pull-down and release clamp
   * - ``dinlo_divider``
     - rhigh divider with a 32-tap switch tree, ratio 0.5 at code 16

Each leaf is drawn by its own script in layout/ (``make layout``). The
following table gives each drawn leaf's outline, its area as signoff reads
it (``CELL.area_um2``) and the matching that its circuit needs. The top
cell ``dinlo`` (layout/dinlo.py) joins them; section 3 gives its outline
and pins.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Leaf
     - Outline
     - Area
     - Matching as drawn
   * - ``dinlo_bias``
     - 159.6 um by 66.1 um
     - 10,553 um2
     - The unit NMOS of the beta multiplier at the centre of its K = 4
       partner, the sunk-output copies beside them and the cascodes in the
       same order, the PMOS mirror devices interdigitated, dummies at every
       row end. The resistor in ten equal pieces with a dummy at each end.
       The start-up devices, enable inverter and power-down switches apart.
   * - ``dinlo_ea``
     - 161.7 um by 225.7 um
     - 36,500 um2
     - The input pair in four wells tied to their sources, two SP and two
       SN on the diagonals, each device split between its two wells, so all
       four halves share one centroid, with dummies. The degeneration
       resistors in alternating pieces with a dummy at each end, the
       recycling mirrors interdigitated about their diodes, the output
       mirror as dummy, 5, 6, 6, 5, dummy. C_CTRL as four separate plates.
   * - ``dinlo_core``
     - 180.9 um by 344.6 um
     - 62,355 um2
     - The level-shifter mirrors interdigitated as ABCDDCBA, M1 and its
       droop copy in the VSENSE well with dummies, C_Z as a 2 by 2 block of
       plates.
   * - ``dinlo_divider``
     - 174.2 um by 50.9 um
     - 8,868 um2
     - The 32 units of both legs in one array as ULLU repeated eight times,
       so both legs share the array's centre, with a dummy at each end. The
       tap strips in one row beside the taps, the switch tree under them and
       the trim inverters at the row ends.

.. image:: dinlo_core_layout.png
   :width: 45 %

.. image:: dinlo_ea_layout.png
   :width: 40 %

.. image:: dinlo_bias_layout.png
   :width: 60 %

.. image:: dinlo_divider_layout.png
   :width: 80 %

3. Pins
=======

The top cell ``dinlo`` has the following pins. The digital pins are static
CMOS inputs referred to VIN.

.. list-table::
   :header-rows: 1
   :widths: 16 12 28 44

   * - Pin
     - Type
     - Level
     - Function
   * - VIN
     - supply
     - 2.7 V to 3.6 V
     - input supply and pass-device source
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.200 V
     - regulated rail to the array
   * - VSENSE
     - input
     - tied to VOUT at the array
     - FVF sense, the source of M1
   * - VREF
     - input
     - 0.600 V
     - outer-loop reference, a MOS gate
   * - EN
     - input
     - 0 or VIN
     - high enables, low turns the pass device and bias off
   * - TRIM4..TRIM0
     - input
     - 0 or VIN
     - offset-binary trim code, 16 is nominal

3.1 Outline and pin positions
-----------------------------

The macro is 388.63 um wide and 385.685 um high in its LEF abstract
(build/lef/dinlo.lef, CLASS BLOCK, origin at the lower left), 148,846 um2
as signoff reads the drawn top cell (``dinlo.area_um2``, ``signoff run
signoff/dinlo_top.toml``). Every pin is a 4 um by 4 um TopMetal2 pad on the
bottom edge, from y = 0 to 4 um, labelled on TopMetal2 in the top cell.

::

      y
      ^  +--------------+  +---------------------+
      |  | EA           |  | ring                |
      |  +--------------+  |  +---------------+  |
      |  | bias         |  |  | core          |  |
      |  +--------------+  |  |               |  |
      |  | divider      |  |  +---------------+  |
      |  +--------------+  +---------------------+
      |  bottom channel
      +--T4-T3-T2-T1-T0-REF-EN----VSS-------VOUT-VIN----VSENSE---> x
           pins on TopMetal2 along the bottom edge

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Pin
     - Side
     - Centre x (um)
     - Note
   * - TRIM4
     - bottom
     - 22.0
     - from the VIN domain, 0 or VIN
   * - TRIM3
     - bottom
     - 32.0
     - from the VIN domain, 0 or VIN
   * - TRIM2
     - bottom
     - 42.0
     - from the VIN domain, 0 or VIN
   * - TRIM1
     - bottom
     - 52.0
     - from the VIN domain, 0 or VIN
   * - TRIM0
     - bottom
     - 62.0
     - from the VIN domain, 0 or VIN
   * - VREF
     - bottom
     - 72.0
     - 0.600 V, a MOS gate
   * - EN
     - bottom
     - 82.0
     - from the VIN domain, 0 or VIN
   * - VSS
     - bottom
     - 120.0
     - ground, the substrate ring and the leaves' ties
   * - VOUT
     - bottom
     - 235.25
     - 5 mA; six TopVia1 and one TopVia2 under the pad
   * - VIN
     - bottom
     - 246.1
     - 5 mA; six TopVia1 and one TopVia2 under the pad
   * - VSENSE
     - bottom
     - 300.6
     - Kelvin sense, taken at the array

The macro uses Metal1 to Metal5 and TopMetal1 over its whole outline, and
the LEF obstructs each of them there. TopMetal2 holds only the eleven pin
pads, so an integrator may route TopMetal2 over the macro, 2 um (TM2.b)
from the pads; no run was made with a wire over the macro, and a switching
wire over the EA's C_CTRL plates or the core would couple into VCTRL or Y.

Integration notes:

* VSENSE is the source of M1, the fast loop's sense point. Take it from
  the array's rail at the point whose voltage matters, on its own wire, and
  never join it to VOUT at the macro: the macro's test
  tests/faults/top_vsense_short.patch shows that no electrical row would
  see such a join.
* VIN and VOUT each carry up to 5 mA. The kit rates TopMetal2 at 16 mA/um
  and Metal2 to Metal5 at 2 mA/um at 105 C (SG13G2 Process Specification,
  section 2.15), so a 2 um TopMetal2 strap (TM2.a) carries them.
* EN and TRIM4..TRIM0 are static inputs from the VIN domain, 0 V or VIN;
  every testbench drives them through 1 kOhm or 10 kOhm.
* VREF comes from a 0.600 V reference of about 10 kOhm source resistance, as
  every testbench feeds it.
* The substrate ring around the core is tied to VSS inside the macro.

.. image:: dinlo_layout.png
   :width: 70 %

4. Operating conditions
=======================

4.1 Absolute limits
-------------------

Dinlo has no protection of its own. The voltage limits of the kit's sg13_hv
devices apply to every pin, and no run was made outside the recommended
conditions below, so nothing is stated here beyond them.

4.2 Recommended conditions
--------------------------

Every figure of section 5 holds under the following conditions, except the
release settle error, which holds for a 1 nF array only and fails its 10 mV
on larger arrays.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VIN
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Load current
     - 0.01
     -
     - 5
     - mA
   * - Array capacitance behind 1 Ohm
     - 1
     - 1
     - 4
     - nF
   * - Reference VREF, through 10 kOhm
     -
     - 0.600
     -
     - V
   * - EN and TRIM pins, low and high
     - 0
     -
     - VIN
     - V

5. Electrical characteristics
=============================

The following table gives each figure over the corners tt (3.3 V, 27 C
nominal), slow (ss, resistors and MIM wcs) and fast (ff, resistors and MIM
bcs), each at VIN of 2.7 V and 3.6 V and at -40 C and 105 C. Min and Max
come from ``signoff run --release signoff/dinlo.toml`` as CI runs it, and
Typ from ``make datasheet`` at tt, 3.3 V, 27 C. Every run simulates the
four leaves from their extracted layouts (capacitance only), joined by the
estimated wire loads between blocks of spice/dinlo.spice. The trim rows come from ten fixed-seed mismatch
samples at each corner, and the untrimmed output error is also held as a
band of mean +- 3 sigma (section 7).

The table was generated before the bias, EA and divider were drawn, with
those three from their netlists, and ``make datasheet`` has not been run
since. The README, section 2, gives the worst figures of the sign-off run
on the four drawn leaves, which differ from the table's. The quiescent
current at tt, for example, reads 89.6 uA, and the least supply rejection
at 1 MHz 27.9 dB.

.. include:: datasheet_table.rst

The droop path and the fast loop are also held in every mismatch sample.
The following figures come from ``signoff run --release
signoff/dinlo_mismatch.toml``: 24 fixed-seed samples a row on the
extracted core, each at the corner and point where the row has the least
room.

.. list-table::
   :header-rows: 1
   :widths: 26 30 8 8 8 8 6

   * - Parameter
     - Conditions
     - Min
     - Max
     - Sigma
     - Limit
     - Unit
   * - Fast-loop phase margin
     - fast, -40 C, 2.7 V, 10 uA
     - 62.99
     - 64.38
     - 0.44
     - 45 min
     - deg
   * - Fast-loop phase margin
     - fast, -40 C, 2.7 V, 5 mA
     - 57.88
     - 59.42
     - 0.37
     - 45 min
     - deg
   * - Undershoot
     - slow, 105 C, 2.7 V, 10 uA to 5 mA in 10 ns
     - 84.65
     - 91.08
     - 1.90
     - 96 max
     - mV
   * - Settle error
     - slow, 105 C, 2.7 V, from 1 us after the step
     - 6.15
     - 7.71
     - 0.34
     - 10 max
     - mV
   * - Ring decay
     - slow, 105 C, 3.6 V, per half cycle after the first dip
     - 0.394
     - 0.473
     - 0.020
     - 0.5 max
     - -
   * - Ring decay
     - slow, 105 C, 2.7 V, per half cycle after the first dip
     - 0
     - 0.410
     - 0.155
     - 0.5 max
     - -

The undershoot row under mismatch holds the design's own 96 mV, tighter
than the 100 mV of the table above: the worst nominal figure plus the
samples' range and 2 mV (design notes 2.22).

The load step's edge time and size move the undershoot as follows
(``make step-records``, ``step`` testbench, extracted core with the
other blocks from their netlists,
doc/step_records.rst). The undershoot depends little on the edge, because
the droop path answers the droop's depth; a partial step does not ring.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Undershoot (mV)
     - 1 ns
     - 3 ns
     - 10 ns
     - 30 ns
     - 1 mA
     - 2.5 mA
   * - tt, 3.3 V, 27 C
     - 77.1
     - 77.0
     - 76.1
     - 69.5
     - 29.4
     - 50.1
   * - slow, 2.7 V, 105 C
     - 88.6
     - 88.4
     - 87.6
     - 81.6
     - 32.2
     - 56.6

The edge columns are 5 mA steps; the step columns have 10 ns edges. The
settle error stays within 3.12 mV to 7.05 mV and ``ring_decay`` within 0 to
0.380 in every one of these runs.

The loop gain of both loops, the load step and the supply rejection are
drawn below. Each plot names its run.

.. image:: plot_step.png
   :width: 80 %

.. image:: plot_loop.png
   :width: 80 %

.. image:: plot_psrr.png
   :width: 80 %

6. Array load
=============

Every testbench loads VOUT with the array model: 1 Ohm of grid resistance
in series with the array capacitance, and the load current drawn at the
node between them with 10 ns edges. VSENSE is tied to VOUT at the pin. The
fast loop takes its light-load margin from the R_Z C_Z zero, so a larger
array lowers the crossover and the margin at 10 uA, while a smaller array
holds less charge through the droop. The fast-loop margin holds 45 deg at
10 uA and 5 mA from 0.5 nF to 4 nF, at least 48.8 deg (fast, 5 mA,
0.5 nF) and 52.2 deg at 4 nF (tt, 10 uA). The undershoot stays within
100 mV from 1 nF to 4 nF and exceeds it at 0.5 nF, 104.1 mV to 107.2 mV
(``make cload``, extracted core with the other blocks from their
netlists, each corner at its own supply and
temperature, ``doc/cload.rst``). The release settle error exceeds 10 mV on
arrays above 1 nF, and fails it at 4 nF. The sweep does not cover the
crossings of 2.7 V and 3.6 V with -40 C and 105 C, so the range of section
4.2, 1 nF to 4 nF, rests on it and on the ring rows at 4 nF below.

The droop response after the first dip is damped from 1 nF to 4 nF: the
per-half-cycle decay of the ring reads at most 0.423 at 1 nF over every
corner, VIN and temperature and 0 at 4 nF (slow, 3.6 V, -40 C and 105 C),
against 0.5 as the design's limit (``signoff run --release
signoff/dinlo.toml``, extracted core). At 0.5 nF the response rings at
0.670 to 0.687 per half cycle at the same points, with no sustained
oscillation (``ring_late_mv`` 0 from 0.5 us to 1 us), and undershoots by
93.9 mV to 113.9 mV. A damped response is
therefore given for 1 nF to 4 nF.

The plot below gives the undershoot of the Verilog-A model over 0.25 nF to
8 nF at each corner's own supply and temperature (``make model-records``
on the model of the damped core, ``doc/model.rst``, section 5.1). At 1 nF
the model lies within 1.3 % of the transistors (section 10); doc/model.rst
compares the two at 0.5 nF, 2 nF and 4 nF as well. At 8 nF the model's
droop path stays in a limit cycle at tt and slow, so those points describe
the model and not the regulator.

.. image:: plot_cload.png
   :width: 80 %

7. Trim
=======

The trim moves the divider tap in 3 mV steps over -48 mV to +45 mV about
code 16 (codes 0 to 31). A tester trims each part once, at 27 C, 3.3 V and
10 uA, as follows.

1. Apply VIN = 3.3 V, VREF = 0.600 V through its source, EN high, 10 uA of
   load, and wait 25 us after power-up.
2. Read VOUT at every code from 0 to 31, each after 10 us.
3. Pass the readings to ``dinlo.trim.choose_code``. It checks that VOUT
   rises with the code by a fitted step of 2 mV to 4.5 mV per code, and
   picks the code nearest 1.200 V.
4. Reject the part if that code reads more than 2 mV from 1.200 V, because
   the part then lies outside the reach of the trim.
5. Store the code and tie TRIM4..TRIM0 to it. No re-trim over temperature
   or supply is needed.

``dinlo/trim_bench.py`` runs this procedure on ten fixed-seed samples a
corner and holds the chosen code at 2.7 V and 3.6 V, at -40 C, 27 C and
105 C, and at 10 uA and 5 mA. The untrimmed band at 27 C, mean +- 3 sigma
over ten samples, lies within -20.7 mV to +21.1 mV at the three corners
(``trim``, extracted core), against the reach of -45 mV to +48 mV, and the
error after trim is at most 2.7 mV. The
spread is split into its contributors in ``doc/accuracy.rst``.

.. image:: plot_trim.png
   :width: 80 %

8. Enable and start-up
======================

While EN is low, the bias is off, Y is pulled to VIN so the pass device is
off, and VCTRL rests at 0 V. The supply current is then 2.8 nA (``iq``, tt,
extracted core). After EN rises, the bias starts within 1.4 us, the FVF
lifts VOUT to about the V_SG of M1 at once, and VOUT then follows VCTRL as
the EA slews C_CTRL to 1.2 V. VOUT is within 2 % of its final level within
20 us with no load and with 240 Ohm (section 5). EN may also be tied to
VIN, and a 100 us ramp of VIN then brings VOUT up with it (``ramp``).

.. image:: plot_startup.png
   :width: 80 %

9. Layout and integration
=========================

VOUT and VSENSE leave the core as separate pins, and VSENSE should be
joined to VOUT at the array's feed point, so that the grid drop up to that
point is inside the fast loop. VREF is a MOS gate and may be fed through
10 kOhm or less. The trim pins need static levels.

10. Behavioural model
=====================

``model/dinlo.va`` is a Verilog-A model with the pins of section 3. ``make
model`` compiles it with OpenVAF into ``build/model/dinlo.osdi``, which an
ngspice deck loads before it instantiates the model in place of ``dinlo``.
Its parameters come from block runs at each corner, and the ``model``
testbench compares its undershoot with that of the transistors (row
model_match, at most 20 %). The following table gives the agreement from
the ``model`` runs of ``signoff run --release signoff/dinlo.toml`` at
each corner on the extracted core with the damped droop path.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt, 3.3 V, 27 C
     - 75.6 mV
     - 76.1 mV
     - 0.72 %
   * - slow, 2.7 V, -40 C
     - 77.7 mV
     - 77.1 mV
     - 0.67 %
   * - fast, 3.6 V, 105 C
     - 78.0 mV
     - 79.0 mV
     - 1.30 %

The model is held to the transistors on the undershoot alone. Its ring
after the first dip decays at 0.40, 0 and 0.44 per half cycle at tt, slow
and fast, against 0.37, 0 and 0.41 on the transistors (``model`` runs of
the sign-off), but its tail was not compared with the transistors', so
settle and release figures should be taken from the transistors. ``doc/model.rst`` gives its parameters, how they are fitted,
and the records that were run on it.
