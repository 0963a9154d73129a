.. ============================================================================
.. design_notes.rst         Design failures, causes and fixes
.. ============================================================================

===================
Dinlo design notes
===================

Each note records a failure met while the first cut was designed, the cause
that was found and the fix that was made. Figures name the bench and corner
that gave them. All were schematic runs.

1. Level shifter
================

1.1 VOUT 31 mV high at tt
-------------------------

The first closed-loop ``dc`` run at tt gave 1.2315 V. The EA input sat 15.7 mV
above VREF, because the I_LS source delivered 2.21 uA into VCTRL while the sink
took 1.91 uA from VG. The difference had to come from the EA, whose gm of
20 uS turned 0.3 uA into that offset. The unit mirrors ran at other V_DS than
their diodes. Both references were made low-voltage cascode mirrors, so every
copy sees the V_DS of its diode. The imbalance fell to 8 nA and the ``dc``
error at tt to 1.0 mV.

2. FVF driver
=============

2.1 Fast-loop margin of 42 deg at 5 mA
--------------------------------------

With C_Z of 20 pF, R_Z of 14 kOhm and a 6 um M_Z, the fast loop crossed at
4.5 MHz at 5 mA, well below the peak of the R_Z C_Z lead, and kept 42 deg
(core testbench with an ideal VCTRL, tt). R_Z was raised to 20 kOhm, M_Z cut
to 3 um and C_Z raised to 30 pF. The margins became 66 deg at 10 uA and 57 deg
at 5 mA.

2.2 Droop detector as a comparator
----------------------------------

The first droop pull-down was a comparator. A copy of M1 ran against half
its current, and its drain fired a 4x pull-down once VOUT fell about 30 mV.
On the 5 mA step it fired late, pulled Y 0.5 V too far, and the release clamp
then lifted Y to VIN. The two formed a relaxation oscillation at about 16 MHz.
The comparator was replaced by a current-mode path. The shortfall of the copy
below its sink flows in a PMOS diode and is mirrored into Y, so the pull-down
is proportional to the droop beyond the threshold and idles at zero.

2.3 Pull-down held on after the droop
-------------------------------------

The mirror gate PD kept its charge after the droop ended and held the
pull-down on, which again drove VOUT into overshoot. A 1 uA sink now resets PD.

2.4 Ringing with a 50x pull-down
--------------------------------

A 50x gain from the shortfall into Y gave a droop-to-Y transconductance
about ten times gm1, so the loop crossed far higher while the pull-down was
active and rang at 25 MHz for 300 ns. The gain was cut to 25x.

2.5 Sense capacitor from VSENSE to X
------------------------------------

A 5 pF capacitor from VSENSE to X, meant to feed the droop slope into M2,
cut the 5 mA margin from 57 deg to 41 deg and raised the release overshoot
from 74 mV to 130 mV (core testbench, tt). It was taken out.

2.6 Droop detector margin at rest
---------------------------

With a copy of M1 of two fingers against a 3 uA sink, the copy carried only
10 % more than its sink at rest, which leaves no room for mismatch. Six
fingers against 6 uA gave 40 % room. The sink of 9 uA in 2.7 leaves about
15 %, which the ``trim`` runs under mismatch exercise.

2.7 Undershoot of 121 to 145 mV
-------------------------------

With the droop copy against 6 uA and a 25x gain, the ``step`` bench gave 121 to
127 mV at tt and up to 145 mV at slow, -40 C, 2.7 V, and settle up to 17 mV at
slow, 105 C, 2.7 V. The pull-down engaged only after about 45 mV of droop, so
Y started late, and the 30 mV tail while C_Z recharged through Y was left to
M2 alone, so the EA integrated a large droop area. The sink was raised to
9 uA, so the pull-down trips at about 15 mV, and the gain to 40x. Undershoot
became 97 mV at worst (slow, 105 C, 2.7 V) and settle 9.6 mV. A 12x output
mirror limit-cycled in the tail at 31 MHz, and a sink of 10 uA left PD idling
near its threshold, so neither was kept.

2.8 Miller current of the droop copy
------------------------------------

With the copy close to saturation at rest, Q has a high gain, and the copy's
gate-drain capacitance fed that gain back into VG. The fast margin at 10 uA
and -40 C fell to 46 deg. The copy's gate is now taken from VG through 1 MOhm
rhigh with 1 pF MIM to VSS. The margin returned to 50 deg and more.

2.9 Margins too thin for layout
------------------------------

Before the core was drawn, the schematic gave 46.9 deg of fast-loop margin
(``loop``, fast, 5 mA, -40 C, 2.7 V), 96.9 mV of undershoot and 9.6 mV of
settle error (``step``, slow, 105 C, 2.7 V), with no room for the wiring of
X, Y and VG. Three causes were found from the waveforms and loop gains.

* At 5 mA M_Z held R_Z near 4.5 kOhm, so the R_Z C_Z zero sat only four
  times below the crossover and the Y pole cost 15 deg. M_Z was cut from
  3 um to 2.5 um, which moves the zero down and the crossover up. At 1.5 um
  the hot 5 mA margin fell to 48.8 deg (``loop``, tt, 105 C, 3.6 V), so
  2.5 um is the balance between cold and hot. The pass device went to the
  shortest hv length (0.4 um), which cuts C_Y by about 10 %.
* The droop pull-down engaged only 20 ns after the load edge, because Q and
  PD had to slew through a threshold first. The reset of PD went from 1 uA
  to 0.5 uA and the PD mirror from 5x to 6x. A sink of 9.5 uA against the
  droop copy gave 86.7 mV at slow, 105 C, 2.7 V, but it was withdrawn for the
  mismatch hazard of 2.12, and the sink stays at 9 uA.
* The EA integrated the droop tail onto C_CTRL and VOUT overshot by 8 mV
  near 1 us. C_CTRL went from 10 pF to 20 pF, which halves that excursion
  and lowers the outer crossover from 150 kHz to about 75 kHz.

On the schematic the worst figures became 52.1 deg, 86.9 mV and 4.2 mV
(``loop`` and ``step`` at all three corners, both supplies and both
temperatures).

2.10 Ringing of the droop pull-down
-----------------------------------

The ``step`` waveforms at slow, 105 C, 2.7 V show that the pull-down is
bang-bang. PD swings from 0 V to 0.85 V, Y is pulled 0.3 V past its 5 mA
level, and M_Z, strongly on at that Y, recharges Z and lifts Y back through
C_Z. VOUT rings at about 22 MHz for 150 to 200 ns before the tail. A series
resistor of 5 kOhm in M_Z, a larger pull-down and a 10 uA sink were tried,
and none removed the ringing without losing undershoot or margin. The
ringing is inside the first microsecond and the settle figure is met, but
the pull-down is not damped to one overshoot.

2.11 Release error after the pass device cuts off
-------------------------------------------------

On the 5 mA to 10 uA release the X-driven pull-up lifted Y to VIN, so the
pass device stayed off for 0.9 us while M1, the droop copy and the divider
drew about 55 uA from the array. VOUT fell to 25 mV below its level
(``step``, slow, 105 C, 2.7 V). With C_CTRL at 20 pF the error became 13 to
16 mV. A 20x clamp gave 10.9 mV at -40 C, a 40x clamp 8.8 mV, and a 4x
pull-up made the overshoot worse by 5 mV. The clamp from VOUT to VSS was
raised from 10x to 40x. The overshoot itself (62 to 82 mV) did not move
with any of these, because it is set by the delay of X before the clamp
and pull-up act.

2.12 Droop pull-down idling on under mismatch
---------------------------------------------

A five-sample mismatch run of ``loop`` at fast, -40 C, 2.7 V, 5 mA on the
extracted core, with the droop sink at 9.5 uA, gave a fast-loop margin of
61 deg in three samples and 45 deg in two. On the schematic a sink of
9.75 uA gave 41 deg, and an eight-sample run with 9 uA gave one sample at
0.1 deg. In those samples the copy of M1 carries less than its sink at rest,
so Q sits low, the pull-down idles partly on, and its 48x path joins the
fast loop with the Q and PD poles. The copy runs at a lower V_DS than M1, so
channel-length modulation takes part of the 25 % margin that the sizes give,
and the mismatch of copy, sink and I_UP adds about 4 % sigma. The sink was
returned to 9 uA, and the same eight-sample run on the extracted core then
gave 61.9 to 62.8 deg. The remedy that removes the hazard is a detector
whose threshold does not rest on two matched currents, such as a
differential stage at VSENSE against a filtered VSENSE. It is not built yet
and stands in the open items.

2.13 Droop path on the extracted core
-------------------------------------

The first extraction of the drawn core gave 101 mV of undershoot at tt,
105 C, 2.7 V, against 77 mV on the schematic, and VOUT oscillated at 17 MHz
with 150 mV peak to peak for the whole tail. Removing the extracted wiring
capacitance net by net in a scratch copy showed the cause on Q and PD
alone: their tracks ran side by side and coupled 15.5 fF, a Miller
capacitance across the 6x Q-to-PD mirror, and Q ran across the whole M1
row (43 fF). The layout now puts Q and PD at the two edges of their channel
(0.8 fF) and places the droop sink, the Q and PD mirrors and the droop copy
next to each other (Q 17 fF, PD 18 fF). The undershoot fell to 82 mV, but
the tail still rang with 55 mV peak to peak. The droop gain was cut from
48x to 32x (Q-to-PD mirror 4x), which gave 86 mV and 8 mV of ringing at tt
and 97 mV at slow, 105 C, 2.7 V. The signed-off undershoot is therefore
97.3 mV against the 100 mV limit, and the 88 mV target of the schematic is
not met on the extracted core.

3. Testbenches
==============

3.1 Load before enable
----------------------

The first ``dc`` bench drew 10 uA from the array from time zero. With EN low
the pass device is off, so VOUT went to -0.15 V. The load now starts after the
enable edge. The full-load start-up uses 240 Ohm, as planned.

3.2 Time step too small at tt, 2.7 V, -40 C
-------------------------------------------

The ``dc`` run stopped at 2.47 us during start-up with 'timestep too small'.
A maximum step of 10 ns lets it through. The other benches carry a maximum step
of their own for the same reason.

3.3 Operating points of the AC testbenches
------------------------------------------

The ``loop`` and ``psrr`` operating points failed at some corners (for example
tt, 5 mA, -40 C, 3.6 V), after gmin and source stepping and ngspice's own
transient fallback. The bias start-up and the integrating EA also admit dead
DC solutions. Node sets near the regulating solution, 1000 Newton iterations,
a 1 TOhm shunt on every node and an ``optran`` power-up with a 20 us supply
ramp now give an operating point at every corner. Each testbench prints
``vout_op_v`` to show that it regulates.

3.4 Trim readings from operating points
---------------------------------------

The first trim run read VOUT at each code from an operating point with
alterparam and reset. At some codes the operating point failed to converge,
so no reading was printed. Readings are now taken from one transient that
steps the code every 10 us after start-up, and the held code is read from one
transient a temperature that steps VIN and load. One held run (slow, sample 9,
-40 C) then stopped with a time step too small at 9.3 us, and its readings of
0 V were caught by the sanity window. The 1 TOhm shunt of 3.3 lets it through,
and the parser now reads the error stream too, so such a stop is reported as
a failed run.

3.5 Operating point of the core alone
-------------------------------------

The ``core_loop`` power-up stopped with a time step too small at 4 to 8 of
24 points, which points moving with every change of the servo gain. Two
causes were found. The bias sources forced their full current into the
core while VIN was still near zero, and a servo of 2 uA or more drove
VCTRL hard at the start. The bias currents now rise with VIN near 1.5 V,
and the servo is limited to 0.5 uA with the same 10 uS slope. The transient
fallback holds its sources at their DC values, so a hold pulse meant to
switch the servo off before the AC analyses never acted. The servo is
therefore described as it is, on at AC with its crossover near 80 kHz.

3.6 AC figures from a dead operating point
------------------------------------------

On a scratch copy of ``loop`` (tt, 3.3 V, 27 C, 5 mA) with the power-up cut
to 2 us, the deck printed 32.0 deg and 105.5 deg from a point with VOUT at
0.746 V, because ``vout_op_v`` judged nothing. The shared start of ``loop``
and ``psrr`` now runs the AC analyses only inside the regulating windows,
and the same copy prints no figure.

3.7 EA testbench from a dead point
----------------------------------

``ea_block`` at fast, 3.6 V, -40 C started its hold loop from a point with
the output at VIN, so the slew measures found no edge, and at tt, 2.7 V,
-40 C the output-range sweep took over ten minutes. A node-set starts the
loop at 1.2 V, the slew runs before the sweep, and the loop is opened for
the sweep.

3.8 AC point of the core bench after the mirror change
------------------------------------------------------

With the larger I_LS mirrors, ``core_loop`` gave no figure at slow, 5 mA,
-40 C at both supplies. Its first operating point came through the
transient fallback, but the AC analysis computes its own, and there gmin
and source stepping failed first and left the fallback a start from which
it stopped with a time step too small. The deck now starts the fallback at
once (``optran 0 0 0``), as the regulator's AC benches do, and all 24
points print a margin.

3.9 Trim hold run stopped in a cold power-up
--------------------------------------------

With the larger I_LS mirrors, slow sample 3 of ``trim`` stopped with a time
step too small at 13.8 us of its -40 C hold run, in the power-up, and the
row lost its value. The same deck with a largest step of 10 ns instead of
20 ns ran through and read the held code within 1 mV. A hold run that stops
so is now repeated once at 10 ns. A second stop, or any other failure,
still fails the sample, and the repeat is logged as ``hold_fine.log``. The
CI run repeated slow samples 3 and 6 so, and both read their held code.

3.10 Sign-off time
------------------

The first whole run with the model testbench and three planted faults took
26.3 min for ``signoff/dinlo.toml`` alone, and the core's configuration
adds about 5 min, over the 30 min that CI aims at. The loop testbench took
40 % of the CPU time in four AC sweeps. The fast-loop sweeps now start at
10 kHz and the outer-loop sweeps at 10 Hz, four decades and two decades
below their crossovers, which gave the same margins to 0.01 deg at fast,
10 uA, -40 C, 2.7 V. The two configurations also run side by side.

4. Blocks from their own testbenches
====================================

4.1 Bias start-up
-----------------

The first resistor gave 12 uA and was lengthened to 170 kOhm. The start-up
pull-up then kicked the NMOS gate node up to 0.68 V on the EN edge, which
turned the start-up off while the core was still near zero, so the bias took
2 us. The injector now passes current from the PMOS gate node straight into
the NMOS diode node, so both halves start together with no overshoot
(``bias_block``, all corners).

4.2 EA offset and slew
----------------------

The 3:1 recycling mirrors set a random offset sigma of 2.3 mV. Longer sinks
and a longer pair brought it to 2.06 mV over five samples. Narrow NMOS
cascodes starved the sinks on a large step, which gave 0.35 V/us falling at
slow, 105 C. They were widened, which gave 0.37 V/us. That corner is still
short of the 0.4 V/us that the start-up estimate assumed (``ea_block``). A
4:1 recycling ratio reached 0.47 V/us but raised the settle error to
11.7 mV, so it was not kept. The start-up time itself, which the slew only
serves, holds at every corner (``startup``, 11.7 us worst at slow, 105 C,
2.7 V, no load).

4.3 Divider segment strips
--------------------------

Four strips per trim segment halved the step spread but raised the TAP
capacitance to 226 fF, which put the TAP pole at 3.3 MHz at the slow corner.
Two strips keep it at 4.7 MHz (``divider_block``).

4.4 Shutdown current
--------------------

With EN low for 22 us the ``iq`` bench read 11.6 uA at tt. With IBN_SH off,
the level shifter's cascode gate VBPC floated up and turned its PMOS
reference off, VBP settled near 2.1 V on leakage, and the cascode-bias
branch drew about 13 uA through its resistor. An NMOS switch on EN now
opens that branch, and the shutdown current is 2.5 nA (``iq``, tt, extracted
core).

4.5 R3 vmax warnings
--------------------

Some ``dc`` runs print up to 18,564 r3_cmc vmax warnings, nearly all from
the divider's rhigh. They come from Newton trial points before the first
converged solution, checked against the model's default vmax of 9.9e9 V,
and none occurs at a converged point (``doc/blocks.rst``, section 5).

4.6 Untrimmed spread
--------------------

Switching mismatch off group by group (``mm_ok=0``, 40 seeds, tt) gave an
I_LS imbalance of 116 nA sigma, which is 89 % of the untrimmed variance. The
EA offset gives 8 % and the divider 3 % (``doc/accuracy.rst``). The seven
I_LS mirror devices were doubled in W and L, four times the area at the same
V_ov. The imbalance fell to 45.7 nA, and ``trim`` at tt on the extracted
core gave a band of -14.0 mV to +18.5 mV against -22.0 mV to +25.5 mV
before. The core grew from 145 um to 171 um in width.

5. Verilog-A model
==================

The notes of this section come from the ``model`` testbench and its block
runs on the extracted core. The figures are the model's against the
transistors' unless a note says otherwise.

5.1 Diodes taken as fractions of their mirrors
----------------------------------------------

The first droop path took the Q diode and the PD diode as a quarter and an
eighth of the mirror devices that they drive. It gave 284 uA of pull-down of
Y at 100 mV of droop, where the transistors give about 190 uA (forced-Y
sweep, tt, less the share of M2). The 2 um diodes carry more current per width than the 8 um and
16 um mirror devices, so the mirror gains are not the width ratios. Every
diode now has a device run and a law of its own.

5.2 Output conductance of the hv NMOS
-------------------------------------

Without a DIBL term the device law fitted the hv NMOS with a largest error of
25 %, because their output conductance falls from about 30 %/V in weak
inversion to 5 %/V in strong inversion. With the DIBL term the NMOS laws fit
within 3 % rms (``devices`` run, tt).

5.3 Sink currents from the mirror ratios
----------------------------------------

Taking I_B as 50 times the bias pin current gave 50 uA, but at its resting X
of 0.375 V the sink sits in its knee and carries 45 uA, so M1 rests at 34 uA
and not 40 uA. Every mirror output is now measured against its compliance in
the ``sinks`` run, with the devices around it cut off, and fitted with its
knee.

5.4 C_Y at its resting value
----------------------------

The admittance of Y gives 0.70 pF at rest and 0.93 pF at a V_SG of 1.3 V
(``core_ac``, tt). With C_Y held at 0.70 pF the model gave 81.3 mV of
undershoot at tt, and with C_Y as a smooth step in V_SG 82.8 mV, against
85.7 mV on the transistors. The step is fitted on five V_SG levels, because
the fit on four levels moved the undershoot by 4 mV.

5.5 Parameters that ngspice ignored
-----------------------------------

When C_Y became a function of V_SG, a card that still held ``c_y`` ran with
only a warning ("unrecognized parameter"), and the model took its default.
The testbench now fails on that warning, and it checks before any model run
that the fit sets every parameter that dinlo.va declares and no other.

5.6 Time step passing over the droop
------------------------------------

The model's step deck gave 79.1 mV at tt with ngspice's default tolerances
and 82.6 mV with the transistors' options (method=gear, reltol=1e-4). With
few nodes the time step grows to the 5 ns limit and passes over the bottom
of the droop. The model's deck now takes the .option line of the header.

5.7 Ringing after the first droop
---------------------------------

After the first droop the model's VOUT rang between 1.14 V and 1.23 V for
about 200 ns, while the transistors settle near 1.185 V with the pull-down
partly on (``step`` deck, tt). The static droop path already agreed with the
transistors, with Q and PD within 35 mV from 10 mV of droop on and the
pull-down starting between 10 mV and 15 mV of droop in both (forced-Y sweep,
tt), so the difference lay in the dynamics. In the forced-Y droop run the FVF
bias line IBN_FVF falls 11 mV while X and Q fall and rises 6 mV above rest
while they recover, because the drains of I_B and the Q sink kick their
shared gate line. That moves all three sinks by up to 20 % and holds Q low
after the droop. The model now has the line as a node with its diode,
capacitance and couplings from X, Q and PD (``core_ac`` run). The droop-path
fit error fell from 15 mV to 3.8 mV rms, the undershoot at tt went from
82.6 mV to 85.7 mV against 85.7 mV on the transistors, and the ringing
shrank to about 100 ns with VOUT down to 1.15 V at 100 ns. That rest is
stated among the model's limitations.

5.8 Start of the bias line without an operating point
-----------------------------------------------------

The pin-decode test starts the model with ``uic``, and X rising from 0 V
kicked the new bias line so far that the exponential sink factor stopped the
run with a time step too small. The factor is now exp(tanh(ibn_gain V)),
which is within 1 % of the exponential over the 20 % swing of a droop and
limited to a factor of e either way.
