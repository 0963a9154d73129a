.. ============================================================================
.. design_notes.rst         Design failures, causes and fixes
.. ============================================================================

===================
Dinlo design notes
===================

Each note records a failure met while the design was made, the cause that
was found and the fix that was made. Figures name the bench and corner that
gave them. The notes of sections 1 to 4 up to 2.13 were schematic runs
unless they say otherwise; the later notes say which netlist they ran on.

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

1.2 Level shifter without current after a slow supply ramp
-----------------------------------------------------------

The cascode gate VBNC is made by a PMOS copy of the PMOS reference VBP, and
VBP is made through a cascode whose gate is VBNC, so the two hold each other
and the branch has a second state with no current. A 20 us supply ramp with
EN tied to VIN left it there (schematic, fast, -40 C, 2.7 V): IBN_SH sat at
VIN and VCTRL at 0.70 V instead of 1.21 V. ``ramp`` on the landed schematic
showed the same at tt and slow, -40 C, 2.7 V (VCTRL 0.65 V and 0.57 V).
VOUT still read 1.200 V, because the outer loop moved VCTRL until the
leakage of M_LS balanced VG, so the ramp row could not see it. A start-up
device from VIN into VBNC with its gate on IBN_SH now lifts VBNC whenever
IBN_SH rises towards VIN, and in operation IBN_SH sits about 0.25 V below
VBNC, where it is off. All twelve ``ramp`` points then ended with VCTRL at
1.205 V to 1.209 V (schematic). ``ramp`` now prints its error only when
VCTRL lies in the regulating window of the AC benches, so a level shifter
that has not started is a missing figure.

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
---------------------------------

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
-------------------------------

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

2.14 Landed droop detector under mismatch
-----------------------------------------

The mismatch rows of ``signoff/dinlo_mismatch.toml`` were run once on the
landed core before the detector was changed (24 fixed-seed samples, extracted
core). ``mm_pm_fast`` failed in sample 17, with 15.0 deg at 10 uA and
-9.2 deg at 5 mA (fast, -40 C, 2.7 V), while the other samples gave 50.9 to
56.9 deg. ``mm_undershoot`` failed in six samples at slow, 105 C, 2.7 V:
101.1 mV (sample 4), 104.2 mV (5), 102.9 mV (15), 100.5 mV (19), 100.2 mV
(20) and 100.2 mV (23), with 91.7 mV to 104.2 mV and a sigma of 3.2 mV over
all 24. ``mm_settle`` held (4.4 mV to 5.8 mV). The designed 25 % by which
the copy of M1 exceeded its sink at rest had shrunk to about 13 % through
I_B in its knee and the copy's lower V_DS, against about 4 % of mismatch
sigma, so a part could idle with the 32x path partly on (note 2.12).

2.15 Droop detector with a self-referenced threshold
----------------------------------------------------

The new detector compares the droop copy of M1 with its own recent past. The
copy (two of M1's fingers, gate GB filtered from VG) feeds an NMOS diode,
whose 3x mirror sinks its current from QH near VIN. At QH the sink is split
between the PMOS diode MCD and MSH, four units of MCD whose gate QF follows
QH through 1 MOhm and 2 pF. At rest both carry their share by width alone,
MSH 4/5 and MCD 1/5, at the same V_SG and the same drain node, whatever the
copy's current. In a droop the sink falls, MSH holds its current, and once
the sink is below it MCD turns off and QH rises into the common-gate output
MCG, which passes the whole shortfall into the PD mirror and Y.

The following table gives the rest state of the split over every corner,
supply, temperature and load of the rows (schematic operating points after a
40 us power-up; the split needs no extracted capacitance).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Quantity
     - tt
     - slow
     - fast
     - least
     - most
   * - MCD share of the QH sink
     - 0.200
     - 0.200
     - 0.200
     - 0.1999
     - 0.2000
   * - MCD current (uA)
     - 1.83 to 3.13
     - 1.61 to 2.77
     - 2.11 to 3.59
     - 1.61
     - 3.59
   * - gm/I of MCD (1/V)
     - 8.9 to 14.9
     - 9.1 to 15.3
     - 8.6 to 14.4
     - 8.6
     - 15.3
   * - MCG idle over MCD
     - 2.8 % to 3.6 %
     - 3.0 % to 3.8 %
     - 2.6 % to 3.5 %
     - 2.6 %
     - 3.8 %
   * - idle pull-down of Y (uA)
     - 0.11 to 0.49
     - 0.18 to 0.66
     - 0.07 to 0.38
     - 0.07
     - 0.66

The share has no systematic term: MCD and MSH see the same V_SG and V_DS at
DC, since no DC current flows in the 1 MOhm resistor. Its mismatch comes from
the two PMOS alone. The kit gives 4.5 mV um of threshold spread and 0.4 % um
of current factor spread over the square root of the gate area, so MCD
(8 um^2) and MSH (32 um^2) differ by 1.78 mV and 0.16 % sigma. At the largest
gm/I of 15.3 /V (slow, -40 C) that is 2.7 % of the ratio. MCD idles off only
if MSH takes the whole sink, a 25 % error of the 4/5 ratio, which is 9.2
sigma at that corner and 15 sigma at the smallest gm/I. The copy, the 3x
mirror and the bias no longer enter the margin. The threshold is a 20 % fall
of the copy's current, 10.6 mV to 11.0 mV of droop at -40 C and 16.8 mV to
17.4 mV at 105 C (small-signal estimate from the copy's gm/I, schematic,
10 uA, 2.7 V).

The impedance of each detector node was read with an AC current injected
into it on the extracted core at the regulating point (tt, 10 uA, -40 C,
2.7 V and tt, 5 mA, 105 C, 3.6 V), above the 80 kHz corner of the QF filter.
The next table gives the pole of each node idle, and the estimate with the
path engaged, where MCD is off and the currents are those of a full droop.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - Node
     - Idle, extracted AC
     - Engaged, estimated
     - Path to Y
   * - ND
     - 27 kOhm, 97 MHz to 109 MHz
     - about 50 MHz at half the copy current
     - 3x mirror into QH
   * - QH
     - 26 kOhm to 29 kOhm, 73 MHz to 86 MHz
     - about 300 MHz, 1/gm of MCG at 5 uA
     - MCG, common gate
   * - PD
     - 450 kOhm, 9 MHz to 10 MHz
     - about 120 MHz, MD at 5 uA with 28 kOhm
     - MPD1, 4x at rest
   * - Y
     - R_Z, C_Y and C_Z of the fast loop
     - the same, with MPD1 up to 250 uA
     - pass device

Idle, the path adds a parallel transconductance of about 3 % of the copy's
times the 3x and 4x mirrors, under a tenth of gm1, and its slowest pole (PD)
sits near the 5 mA crossover, so it costs the fast loop about 3 deg there and
nothing at 10 uA (note 2.17). Engaged, the path's poles lie beyond 50 MHz and
its gain from droop to Y is about 20 times gm1, so it acts as a large-signal
slew path. Engaged, it also closes a loop of its own through Y, the pass
device and VOUT, and that loop is poorly damped: VOUT rings at about 21 MHz
after the first dip. The step plot's run (``make plots``, extracted core)
gives these extremes from the pre-step level:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - 1st dip
     - peak
     - 2nd dip
     - 3rd dip
     - 5th dip
     - 8th dip
   * - tt, 3.3 V, 27 C
     - -74.1 mV
     - +9.9 mV
     - -59.0 mV
     - -51.1 mV
     - -38.1 mV
     - -24.5 mV
   * - slow, 2.7 V, 105 C
     - -84.2 mV
     - +10.1 mV
     - -66.7 mV
     - -57.9 mV
     - -43.8 mV
     - -29.8 mV

In the same run at slow, 105 C, 2.7 V, repeated with the detector nodes
saved, PD (0.52 V at rest) swings between 0.59 V and 0.98 V and QH - QF
between -37 mV and +200 mV in the first two cycles: after the first dip
the path turns almost off, and from the second on it stays engaged and its
current swings with VOUT. The dips lie 45 ns to 50 ns apart and the ringing
has died into the
droop tail (VOUT about 25 mV to 30 mV low while Z recovers) after about
400 ns. The landed path rang at about the same frequency, with its later
dips much shallower than its first (step plot of the landed design, slow,
105 C, 2.7 V, read from the picture), so the new path rings longer and
deeper. No row judges it: the
settle row, from 1 us on, holds with 6.8 mV at worst and 6.30 mV in every
mismatch sample. The ringing is left open for the work on the droop's
dynamics that follows this redesign (design review D3).

During the tail after the droop QH stays above QF for some hundred
nanoseconds, and QF follows it through the 2 us filter, so the held current
of MSH falls by up to a third before the tail ends. The threshold then rises
and the pull-down weakens, which is the safe direction, and the settle row
holds with 5.5 mV (extracted, slow, 105 C, 2.7 V).

The rows of ``signoff/dinlo_mismatch.toml`` hold in every one of the 24
samples on the extracted core: pm_fast 62.73 deg to 64.77 deg at 10 uA and
56.68 deg to 58.98 deg at 5 mA (fast, -40 C, 2.7 V), undershoot 78.33 mV
to 91.73 mV (sigma 3.34 mV) and settle 4.51 mV to 6.30 mV (slow, 105 C,
2.7 V), against -9.2 deg and 104.2 mV at worst for the landed detector
(note 2.14).

2.16 Slow rise of the detector's mirror node
--------------------------------------------

In the landed path Q rested within 0.11 V of VOUT, with the copy in triode,
and had to fall about 0.5 V before the Q diode conducted. On the 5 mA step
at slow, 105 C, 2.7 V that took 14 ns, and the pull-down started 20 ns after
the load edge (waveforms of the extracted ``step`` deck). In the new path MCD
keeps QH where a diode sits, and MCG's gate VBH is two replica drops below
VIN (MR1 as MCD, MR2 as MCG), so MCD, MCG, MR1 and MR2 form a translinear
loop and MCG idles at about 3 % of MCD. QH then rises only a few nVt to hand
MCG the shortfall, and it starts to rise 4 ns after the load edge. A first
cut with MCG at 1 nA idle gave 92.2 mV at slow, 105 C, 2.7 V, 42 nA gave
81.8 mV and 170 nA 71.9 mV (schematic, before the sizes of note 2.17).

2.17 Rest gain of the detector and the 5 mA margin
--------------------------------------------------

With MCG idling at 40 nA into an 8x PD mirror, the fast loop kept 54.7 deg at
10 uA but fell to 43.8 deg at 5 mA (schematic, fast, -40 C, 2.7 V), against
55.1 deg to 55.6 deg with the idle path cut off by a reset sink at PD. Idle, the PD node sits at 450 kOhm and puts a pole near the 5 mA
crossover, and the idle gain of the PD mirror grew with VIN by DIBL in the
0.45 um MPD1. A reset sink at PD that takes the idle current removed the
loss, but it brought the undershoot back to 89 mV to 99 mV, because PD then
starts from 0 V. Four changes were kept.

* MD got 28 kOhm of rhigh in its source, so the mirror is about 4x at rest
  and grows towards 20x as its current rises. 100 kOhm limit-cycled in the
  tail (settle 140 mV) and 56 kOhm rang with a second dip as deep as the
  first, so 28 kOhm (10 um) was kept.
* MPD1 went to 0.6 um, which cut its DIBL at 3.6 V: 55.7 deg against 48.5 deg
  at fast, 5 mA, -40 C, 3.6 V, for 5.6 mV more undershoot at slow, 105 C,
  2.7 V (schematic).
* The VBH sink went to 2 um length, so VIN moves the idle of MCG less, and its
  width was set between undershoot and margin on the extracted core: 7 um
  gave 79.4 mV and 47.7 deg, 4.5 um 87.9 mV and 55.7 deg, and 5.5 um was kept
  (84.2 mV and 53.3 deg worst).
* M_Z went from 2.5 um to 3 um. At 3.5 um and 5 um the margin rose further,
  but the release overshoot at slow, -40 C, 2.7 V passed the landed 82.5 mV
  (82.6 mV on the schematic at 5 um).

2.18 Detector on the extracted core
-----------------------------------

The first drawing of the new path gave 103.3 mV of undershoot at slow, 105 C,
2.7 V against 79 mV on the schematic, and a 45 mV settle error at slow,
-40 C, 3.6 V. Removing the extracted capacitance net by net in a scratch
copy gave 84.3 mV without that of QH, 94.5 mV without PD and 95.1 mV without
ND. QH carried 77.6 fF of wiring: 27.5 fF to QF, 12.9 fF of its own n-well
under MCG, 8.6 fF to VBH and 5.4 fF to ND. MCG and MR2 now share the VIN
well (their bulks were their sources, and the body effects of the pair still
match), MSH is drawn as two 2-finger devices beside MCD, the 3x mirror as one
3-finger device beside its diode in the same row as MCD, QH leaves at the
bottom of the channel, and VBH has 0.5 pF to VIN so that the QH swing cannot
kick it. QH fell to 32.2 fF and the undershoot to 86.0 mV, before the sizes
of note 2.17.

2.19 Engaged loop of the droop path
-----------------------------------

The ring after the first dip (note 2.15) comes from the loop that the droop
path closes while it is engaged, through MPD1, Y, the pass device, the array
and the copy of M1 at VSENSE. The ``loop`` and ``loop_fast`` testbenches see
the path idle. The ``droop_loop`` testbench holds it engaged at DC, with MCG
at ``iengage`` and Y fed the pull-down current so that X stays within 2 mV
of its idle level, and takes the fast-loop return ratio at VSENSE as
``loop_fast`` does (note 3.15). At ``iengage`` = 0 it gives the pm_fast of
``loop_fast`` at 5 mA to the last digit.

The following table gives the crossing and the margin of the engaged loop
against the MCG current (``make droop-loop``, extracted core, 5 mA). MCG
falls short of ``iengage`` by the servo error of note 3.15.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - MCG (uA)
     - tt, 3.3 V, 27 C
     - slow, 2.7 V, 105 C
     - fast, 2.7 V, -40 C
   * - idle
     - 7.86 MHz, 56.0 deg
     - 7.10 MHz, 55.5 deg
     - 8.25 MHz, 57.9 deg
   * - 0.91 to 0.92
     - 18.1 MHz, 26.2 deg
     - 16.4 MHz, 24.3 deg
     - 15.8 MHz, 39.9 deg
   * - 1.88 to 1.90
     - 26.5 MHz, 7.5 deg
     - 23.1 MHz, 8.3 deg
     - 24.8 MHz, 19.8 deg
   * - 2.86 to 2.88
     - 32.5 MHz, -3.4 deg
     - 27.8 MHz, -0.8 deg
     - 31.8 MHz, 6.8 deg
   * - 7.80 to 7.82
     - 49.3 MHz, -24.5 deg
     - 40.7 MHz, -18.7 deg
     - 52.9 MHz, -20.3 deg

The DC levels of the same runs show the path engaged. QH rises by 65 mV to
218 mV above its idle level. QF follows it at DC, so MCD and MSH still carry
part of the QH sink (4.4 uA at MCG 0.92 uA and 0.5 uA at 7.8 uA, tt), but at
the sweep's frequencies C_F holds the gate of MSH as it is held in a droop.
The table gives PD and the current of MPD1.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - MCG (uA)
     - tt, 3.3 V, 27 C
     - slow, 2.7 V, 105 C
     - fast, 2.7 V, -40 C
   * - idle
     - 0.526 V, 0.27 uA
     - 0.517 V, 0.41 uA
     - 0.504 V, 0.07 uA
   * - 0.91 to 0.92
     - 0.653 V, 5.9 uA
     - 0.673 V, 7.1 uA
     - 0.611 V, 2.7 uA
   * - 1.88 to 1.90
     - 0.727 V, 18.2 uA
     - 0.759 V, 20.0 uA
     - 0.672 V, 10.6 uA
   * - 2.86 to 2.88
     - 0.790 V, 36.5 uA
     - 0.830 V, 37.8 uA
     - 0.725 V, 23.9 uA
   * - 7.80 to 7.82
     - 1.057 V, 211 uA
     - 1.126 V, 191 uA
     - 0.951 V, 174 uA

The ``step`` deck at the same points, run with a 1 ns step and VOUT and PD
written out, rings as the next table gives. Frequency and decay come from a
damped sine fitted to VOUT from 30 ns to 330 ns after the load edge, and the
margin from the decay as PM = 100 zeta. PD is its mean over the same span.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Point
     - Ring
     - Decay per half cycle
     - Margin from decay
     - PD
     - Engaged loop at MCG 1.9 uA
   * - tt, 3.3 V, 27 C
     - 22.8 MHz
     - 0.84
     - 5.5 deg
     - 0.71 V
     - 26.5 MHz, 7.5 deg
   * - slow, 2.7 V, 105 C
     - 20.4 MHz
     - 0.84
     - 5.6 deg
     - 0.74 V
     - 23.1 MHz, 8.3 deg
   * - fast, 2.7 V, -40 C
     - 24.2 MHz
     - 0.73
     - 10.0 deg
     - 0.67 V
     - 24.8 MHz, 19.8 deg

The two agree. The ring's mean PD is the DC level of MCG at 1.7 uA to
1.9 uA, the AC crossing at 1.9 uA is 2 % to 16 % above the ring frequency,
and its margin is 2 deg to 10 deg above that of the decay, with fast the
best damped in both. During the ring PD swings between about 0.57 V and
0.99 V, through currents where the margin is negative at tt and slow, and X
sits 44 mV to 56 mV below its idle level on average. The AC figure at one
current is therefore an estimate of the ring and not its measure.

At slow, 105 C, 2.7 V and MCG 1.88 uA, holding X at AC ground (a 1 F
capacitor in a scratch copy) leaves 8.8 deg at 20.5 MHz, and holding PD
there gives the idle-like 60.9 deg at 6.6 MHz. The engaged loop is the
droop path's own. Its gain is 13 dB above that of the FVF path from 5 MHz to
20 MHz, so it crosses three times higher, among the poles of the path. The node
transfers of that run give the lag of each stage at the crossing beyond its
ideal sign:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Stage
     - Lag at 20.5 MHz
     - Cause
   * - Y to VOUT (pass device into the array)
     - 82 deg
     - the array capacitance, an integrator
   * - PD to Y (MPD1 into Y)
     - 36 deg
     - C_Y against R_Z with M_Z, which C_Z ties to Y
   * - QH to PD (MCG into MD)
     - 27 deg
     - PD pole near 45 MHz, where R_D raises the impedance of MD
   * - VSENSE to ND (copy into MND2)
     - 15 deg
     - ND pole
   * - ND to QH (MNI into QH)
     - 11 deg
     - QH pole near 100 MHz

Changes that keep the DC point, each in a scratch copy of the same run,
moved the margin as follows (8.3 deg at 23.1 MHz as drawn).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change
     - Margin
     - Crossing
   * - R_D shorted at AC by 1 F
     - 37.8 deg
     - 16.8 MHz
   * - copy of M1 at one finger
     - 24.6 deg
     - 17.0 MHz
   * - no extracted wiring on ND
     - 15.9 deg
     - 24.6 MHz
   * - no extracted wiring on PD
     - 15.5 deg
     - 25.8 MHz
   * - no extracted wiring on QH
     - 12.4 deg
     - 23.6 MHz
   * - no extracted wiring on Y
     - 9.9 deg
     - 24.6 MHz
   * - C_Z at 60 pF
     - 8.9 deg
     - 23.2 MHz
   * - R_Z at 40 kOhm
     - 2.4 deg
     - 24.0 MHz
   * - M_Z removed
     - -28.6 deg
     - 27.5 MHz

The copy at one finger lowers the DC current of the sink as well, and the
servo holds MCG. The lag is therefore shared by the array, Y and the three
detector nodes, of which PD is the slowest. The path's high-frequency gain,
which the degeneration raises by 1/(1 - 0.44) at PD, sets how far into
those poles the loop crosses. M_Z lowers the impedance of Y at the ring
frequency and damps the loop, and R_Z raises it. A capacitor across R_D,
which keeps the 4x to 20x mirror at DC and lowers its gain and the PD pole
above a few megahertz, is the strongest lever found. Its cost on the first
dip has not been run. The circuit is unchanged, and the ring stays open.

2.20 Damping the engaged droop loop
-----------------------------------

The loop of note 2.19 rang after every droop. The damping rows of
signoff/dinlo.toml and ``mm_ring_decay`` of signoff/dinlo_mismatch.toml
were first run on the landed core (``signoff sim`` with the new rows,
extracted core, 1 nF unless named). They failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Landed, worst
     - Where
   * - ``ring_decay``
     - at most 0.5
     - 0.937 (0.62 at best)
     - slow, -40 C, 3.6 V
   * - ``partial_ring_decay_hot`` and ``_cold``, 2.5 mA
     - at most 0.5
     - 0.716 and 0.612
     - slow, 105 C, 2.7 V and fast, -40 C, 2.7 V
   * - ``release_ring_late``
     - at most 2 mV
     - 2.13 mV
     - fast, -40 C, 2.7 V
   * - ``cload_ring_decay_small``, 0.5 nF
     - at most 0.5
     - 1.10 and 1.09, a limit cycle with 176 mV of settle error
     - slow, 3.6 V, 105 C and -40 C
   * - ``pattern_ring_decay``
     - at most 0.5
     - 0.959
     - slow, 2.7 V
   * - ``pattern_pd_left``
     - at most 20 mV
     - 79.5 mV and 30.2 mV
     - slow, 2.7 V, -40 C and 105 C
   * - ``mm_ring_decay``
     - at most 0.5 in every sample
     - 0.819 to 0.887, all 24 samples failing
     - slow, 105 C, 3.6 V

At 4 nF the landed path did not ring (``cload_ring_decay_large`` 0), and the
pattern's second overshoot (0.72 mV) held. The rows therefore catch R22 and
R27 of the review.

Each change below ran in a scratch copy of the extracted core on the step
deck, 5 ns time step, at three points: slow, -40 C, 3.6 V, where the landed
path rang most (A); slow, 105 C, 2.7 V, where the undershoot is largest
(B); and point A with 0.5 nF (C). Each cell gives ``ring_decay`` and the
undershoot in mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - A
     - B
     - C, 0.5 nF
   * - landed
     - 0.937, 69.1
     - 0.848, 84.2
     - 1.10, 138
   * - M_Z at twice the width
     - 0.846, 70.9
     - 0.633, 87.3
     - not run
   * - M_Z at 1 um, or removed
     - oscillates
     - oscillates
     - not run
   * - R_D halved (rhigh)
     - 0.690, 77.1
     - not run
     - not run
   * - 3 pF across R_D
     - 0.441, 104.2
     - 0.397, 104.3
     - 0.755, 164
   * - 0.1 pF from Y to PD
     - 0.874, 113.4
     - 0.786, 125.3
     - 0.974, 183
   * - C_Z halved
     - 0.919, 69.0
     - 0.803, 84.0
     - limit cycle
   * - pass device at half width
     - 0.838, 73.4
     - 0.575, 89.4
     - 0.998, 111
   * - 1 pF from VSENSE to ND
     - 0.721, 69.8
     - not run
     - not run
   * - MND2 and MNI at 0.5 um
     - 0.946, 65.8
     - 0.823, 81.6
     - limit cycle
   * - the same, and 1 pF from VSENSE to ND
     - 0.895, 56.6
     - 0.642, 79.2
     - limit cycle
   * - the same, and R_D as 30 um of rppd
     - 0.464, 64.3
     - 0.398, 85.3
     - 0.748, 88
   * - the same, and M_Z at twice the width
     - 0, 66.4
     - 0, 89.1
     - 0.515, 91

Every change that lowers the engaged loop's gain at the ring frequency
damps it and costs undershoot, because the same gain pulls Y down in the
first dip: the capacitor across R_D damps best and adds 20 mV. A capacitor
from Y to PD (Miller) adds more still. C_Z and the pass device move the
output pole and do little. The chosen change buys undershoot first and
then spends it on damping.

* MND2 and MNI at 0.5 um instead of 1 um. Their gate capacitance sets the
  ND pole, and the shorter pair brings the pull-down earlier (81.6 mV
  against 84.2 mV at B).
* C_D, a 0.4 pF MIM plate from VSENSE to ND. The droop's slope pulls ND
  down through it and cuts the sink of QH before the copy's current falls,
  a lead on the droop (79.2 mV at B with 1 pF). 0.38 pF and 1 pF gave the
  same figures within 0.3 mV, so the smaller plate was kept.
* R_D in rppd. In rhigh R_D was 38.0 kOhm at -40 C, 32.7 kOhm at 27 C and
  27.3 kOhm at 105 C (10 um, DC run), so the mirror's gain at full current
  was highest cold, where the landed path rang most. rppd is flat over
  temperature, and its length sets the gain at full current. 30 um damped every corner but sample 18 of the
  mismatch run read 0.508 at slow, 105 C, 3.6 V; 24 um gave 88.2 mV at B,
  above the 88 mV target; 26 um (13.5 kOhm at tt) was kept. A DC sweep of
  MD, R_D and MPD1 alone (Y at 0.8 V, tt) gives the mirror's gain as 1.1x to
  2.7x at 0.1 uA, about 9x at 10 uA and 15x at 20 uA from -40 C to 105 C.
* M_Z stays at 3 um. At twice the width the response is damped even at
  0.5 nF (0.515), but the release overshoot rose to 82.3 mV (slow, 105 C,
  2.7 V) against the landed 81.6 mV, and the release settle to 12.2 mV
  against its 10 mV target. The order of the targets (R24 of the review)
  holds the release overshoot to the landed 81.6 mV, so M_Z was kept.

At 0.5 nF the limit cycle is gone, but the ring decays at 0.687 per half
cycle at slow, 105 C, 3.6 V and 0.670 at -40 C, because half the array
doubles the gain of the output integrator and the engaged loop crosses
higher among the detector poles. Three attempts, each in a scratch copy of
the extracted core at slow, -40 C, 3.6 V, 0.5 nF, were recorded: the path
as built (0.670); M_Z at twice the width (0.515, which costs the release as
above); and a lower gain of the path, the copy of M1 at one finger (0.555
with 102.0 mV of undershoot at 0.5 nF), R_D at 22 um (0.624) and C_D at
2 pF (0.781). A lower gain costs the 1 nF undershoot, which comes first in
the order of the targets: R_D at 24 um already gives 88.2 mV at point B.
``cload_ring_decay_small`` therefore stays open in signoff/pending with its
figure, and the datasheet gives 1 nF to 4 nF as the range of a damped
response.

The core was redrawn with the three changes (layout/dinlo_core.py, DRC
clean, LVS a match, 180.9 um by 342.6 um). C_D is one more plate in the row
of small MIM plates above the top routing channel, beside C_VG, with its
tails down to the ND and VSENSE tracks; the detector's devices stay in
their rows below the channels, away from the plates of Y and Z. MND2 and
MNI keep their places side by side at the new length, and R_D is two rppd
segments at the end of the same row. The figures of the drawn design
are the sign-off run's, section 2 of the README, and are summarised here
(``step`` and ``pattern`` of signoff/dinlo.toml and ``step`` of
signoff/dinlo_mismatch.toml, extracted core, 5 ns time step).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Landed, worst
     - Damped, worst
     - Where, damped
   * - ``ring_decay``, 1 nF, 12 points
     - 0.937
     - 0.423
     - slow, 105 C, 3.6 V
   * - ``ring_late_mv``, 1 nF
     - not kept
     - 0.32 mV
     - fast, -40 C, 2.7 V
   * - ``ring_decay``, 1 mA and 2.5 mA steps
     - 0.716
     - 0
     - every point
   * - ``ring_decay``, 0.5 nF
     - 1.10 (limit cycle)
     - 0.687
     - slow, 105 C, 3.6 V
   * - ``ring_decay``, 4 nF
     - 0
     - 0
     - every point
   * - ``pattern_ring_decay``
     - 0.959
     - 0.381
     - slow, 105 C, 2.7 V
   * - ``mm_ring_decay``, 24 samples, 3.6 V
     - 0.887
     - 0.473 (sample 18)
     - slow, 105 C
   * - ``undershoot_mv``, 1 nF
     - 84.2 mV
     - 87.6 mV
     - slow, 105 C, 2.7 V
   * - ``mm_undershoot``, 24 samples
     - 91.7 mV
     - 91.1 mV (sample 14)
     - slow, 105 C, 2.7 V
   * - ``pm_fast``
     - 53.25 deg
     - 56.23 deg
     - fast, 5 mA, 105 C, 3.6 V
   * - ``mm_pm_fast``, 5 mA
     - 56.68 deg
     - 57.88 deg (sample 15)
     - fast, -40 C, 2.7 V
   * - release ``overshoot_mv``
     - 81.6 mV
     - 81.9 mV
     - slow, -40 C, 2.7 V
   * - ``release_settle_mv``
     - 8.5 mV
     - 10.08 mV
     - tt, -40 C, 3.6 V
   * - ``iq_ua`` at tt
     - 84.7 uA
     - 89.1 uA
     - tt

Two figures of the design's own moved the wrong way and are open in
signoff/pending. The release overshoot is 0.3 mV above the landed 81.6 mV
that the order of the targets holds it to, and the release settle error
reads 10.08 mV against its 10 mV target at tt, -40 C, 3.6 V (9.64 mV at
fast, -40 C, 3.6 V). Both come from the dip after the release that the
shorter detector mirror deepens (note 2.21), and the release work of the
next issue takes them up. The quiescent current at tt rose by 4.4 uA and
holds the 90 uA target; the cause, most likely the QH sink of the shorter
MNI at its higher drain voltage, was not run separately.

The first dip and the first rebound keep their shape. After them VOUT makes
at most two more dips before the droop tail (at most six counted extremes
in the first microsecond of any 1 nF run), where the landed path rang for
eight cycles.

The ``droop_loop`` testbench, run on the damped core with the low-passes of
note 3.17 (``make droop-loop``, extracted core, 5 mA), gives the engaged
loop's crossing and margin as follows, against the landed core at the same
MCG currents (note 2.19).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - MCG (uA)
     - tt, 3.3 V, 27 C
     - slow, 2.7 V, 105 C
     - fast, 2.7 V, -40 C
   * - idle
     - 7.43 MHz, 59.0 deg
     - 6.78 MHz, 58.2 deg
     - 8.10 MHz, 58.8 deg
   * - 2.61 to 2.84
     - 22.4 MHz, 35.8 deg
     - 19.9 MHz, 34.7 deg
     - 21.0 MHz, 44.5 deg
   * - landed, 2.86 to 2.88
     - 32.5 MHz, -3.4 deg
     - 27.8 MHz, -0.8 deg
     - 31.8 MHz, 6.8 deg
   * - 7.77 to 7.89
     - 35.1 MHz, 25.9 deg
     - 27.8 MHz, 28.6 deg
     - 34.6 MHz, 33.3 deg
   * - landed, 7.80 to 7.82
     - 49.3 MHz, -24.5 deg
     - 40.7 MHz, -18.7 deg
     - 52.9 MHz, -20.3 deg

The margin gained 35 deg to 50 deg wherever the path is engaged, and the
crossing fell by a third. The transient agrees. At slow, 105 C, 2.7 V the
sign-off run's ``step`` rings at about 18 MHz (dips 53 ns and 60 ns apart
on the 5 ns grid) with ``ring_decay`` 0.366, a damping ratio of 0.30 and a
margin from the decay of about 30 deg (PM = 100 zeta, note 2.19), between
the AC figures at 2.8 uA and 7.8 uA. At fast, -40 C, 2.7 V, where the AC
margin is 44.5 deg at 2.8 uA, the step shows one rebound and no pair of
swings to compare (``ring_decay`` 0). At tt, 3.3 V, 27 C (the ``step`` run
of ``make datasheet``) the ring runs at about 21 MHz with ``ring_decay``
0.373, a damping ratio of 0.30, against 35.8 deg at 22.4 MHz at 2.6 uA. The
AC crossing at 2.6 uA to 2.8 uA lies 3 % to 12 % above the ring frequency,
as on the landed core.

2.21 Dip after the release
--------------------------

Three damping rows fail on the damped path, and two of them failed on the
landed path as well. All three come from the same event: after the 5 mA to
10 uA release VOUT overshoots (note 2.11), the pass device is off for some
hundreds of nanoseconds, the VOUT clamp and the outer loop take the
overshoot back, and VOUT then dips 3 mV to 10 mV below its resting level
before it recovers. No ring follows the release: ``release_ring_decay``
reads 0 at every point.

* ``release_ring_late``, the largest rise of VOUT from 0.5 us to 1 us after
  the release, reads the recovery from that dip. It reads 3.10 mV at fast, -40 C,
  3.6 V and 2.79 mV at 2.7 V (landed 2.13 mV), and 1.02 mV at worst at tt.
* ``pattern_second_overshoot``: in the step pattern at slow, -40 C, 2.7 V
  the droop path answers the dip after each release, and VOUT rises about
  2 mV above rest before it settles. It reads 2.19 mV at -40 C and 0
  at 105 C (landed 0.72 mV).
* ``pattern_pd_left``: during the same dip PD rises over its resting level.
  The node runs show QF back at rest when PD rises, so the held share of
  MSH is not the cause. VOUT sits 3 mV to 4 mV below rest, and GB still
  sits 2.5 mV above its final level behind its 1 us filter, so the copy of
  M1 carries about 20 % less than at rest and the path engages in part.
  It reads 81.0 mV at -40 C and 31.9 mV at 105 C (landed 79.5 mV and
  30.2 mV).

The attempts, each in a scratch copy of the extracted core at the row's
own worst point, were:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Row
     - Change
     - Figure
   * - ``release_ring_late``
     - landed path; MND2 and MNI kept at 1 um with R_D as 30 um of rppd;
       MND2 and MNI at 0.5 um with R_D kept in rhigh; C_D at 0, 0.38 pF and
       1 pF with R_D at 26 um to 36 um of rppd
     - 2.13 mV (fast, -40 C, 2.7 V); 2.40 mV and 2.80 mV; 2.87 mV in every
       case (fast, -40 C, 3.6 V)
   * - ``pattern_second_overshoot``
     - C_F at four times (8 pF); an NMOS follower from VIN that holds QH
       from falling far below rest; R_GB at 250 kOhm, so that GB follows VG
       sooner
     - 1.82 mV, but PD still rose 77.3 mV, and an 8 pF plate slows the
       start of QF; 2.12 mV; 2.17 mV
   * - ``pattern_pd_left``
     - C_F at four times and the QH follower; R_GB at 250 kOhm and at
       90 kOhm
     - 77.3 mV and 79.6 mV; 66.2 mV and 66.5 mV

The shorter detector mirror raises the dip after the release by about
1.5 mV, and without it the 1 nF undershoot at slow, 105 C, 2.7 V is 97.5 mV
against the 88 mV target, which comes before these rows in the order of
the targets. The same dip sets ``release_settle_mv``, the error from 1 us
to 10 us after the release, now 10.08 mV at tt, -40 C, 3.6 V against its
10 mV target (note 2.20). The dip itself is set by the release clamp and
the time that the pass device spends off, so the three rows and the
release settle stay open in signoff/pending with their figures, for the
work on the release that follows this issue.

2.22 Undershoot budget against the 60 mV stretch
------------------------------------------------

The specification's stretch row asks for at most 60 mV of undershoot on the
10 uA to 5 mA step in 10 ns into 1 nF; the damped path gives 87.6 mV at
slow, 105 C, 2.7 V (note 2.20). The budget below was read from one run of
the step deck at that point in a scratch copy of the extracted core, with
VOUT, Y, Z, X, PD, QH, ND, SD and the supply current saved (5 ns time step,
87.57 mV, the sign-off run's figure). Times count from the start of the
load edge.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Term
     - VOUT falls by
     - What sets it
   * - Edge, 0 to 10 ns
     - 24.9 mV
     - The load's own charge while it ramps, 5 mA x 10 ns / 2 into 1 nF
       (25 mV). The pass device has added 36 uA by 10 ns.
   * - Detector delay, 10 ns to 15 ns
     - 25.4 mV
     - QH starts to rise at 2 ns and leads by 74 mV at 10 ns, but PD,
       resting at 0.49 V, must rise before MD conducts: MD carries about
       0.8 uA (some 10 uA into Y, the size of I_UP) at 15 ns with PD 0.14 V
       up, and 2.9 uA at 19 ns with PD about 0.26 V up (MD's current read
       as SD over R_D). The full 5 mA flows out of the array meanwhile.
   * - Slew of Y, 15 ns to the minimum at 26.6 ns
     - 37.3 mV
     - Y must fall 550 mV (2.167 V to 1.614 V) before the pass device, in
       weak inversion at 10 uA, carries 5 mA. The pull-down slews Y at up to
       40 mV/ns (MD at 4 uA to 6 uA, which the mirror's gain of 10x to 15x
       makes 40 uA to 90 uA into Y, against 1 pF to 2 pF on Y with the
       Miller charge of the pass device, an estimate); Z follows Y
       within 12 mV, so C_Z does not load it here. The pass device reaches
       5 mA at about 28 ns.
   * - Tail of Z, 50 ns to 1 us
     - 37 mV to 51 mV floor, 17.0 mV mean from 0.2 us to 1 us
     - Z has followed Y down by 550 mV and recovers through R_Z over R_Z C_Z
       = 0.6 us. C_Z then pushes about 0.55 V / R_Z, some 27 uA, into Y, which
       the FVF can sink only with M1 carrying less, a VOUT error of that
       current over gm1 (about 0.64 mS, gm/Id of 16 at 40 uA): 43 mV.
       VOUT sits 37 mV to 51 mV low from 50 ns to 300 ns, the second dip
       at 80 ns reading 50.8 mV. This term
       does not add to the first dip, but it is a floor under any faster
       first dip.
   * - Fast loop
     - none of the first dip
     - Once the pass device has caught up, the FVF takes VOUT from 87.6 mV
       to 37 mV below rest within 20 ns. It sets the rebound and the ring
       (note 2.20), not the depth. In the same run Y overshoots its final
       1.61 V by 150 mV and the pass device peaks at 8.6 mA at about 38 ns,
       one more damped dip follows at 80 ns, PD stays raised for about
       0.6 us while QH decays with the tail, and VOUT rises about 7 mV above
       rest near 1.2 us before it settles (``settle_mv`` 7.0 mV); nothing
       stays latched.

The first two terms are one in effect: the path answers the droop's depth,
not the time. The edge-time records (doc/step_records.rst, ``step`` at
slow, 105 C, 2.7 V, extracted core) give 88.6 mV for a 1 ns edge, 87.6 mV
for 10 ns and 81.6 mV for 30 ns: a sharper edge reaches the same depth of
about 50 mV sooner, and the pull-down then takes over. The budget is
therefore about 50 mV of droop before the pull-down of Y delivers, and
37 mV while Y slews. For 60 mV the path would have to deliver at about
25 mV of droop and slew Y at least as fast as now, or deliver at 50 mV and
slew Y within about 2 ns; and the tail's floor of about 50 mV leaves 10 mV
for the ring that follows the first dip. The quiescent current at tt is
89.1 uA against the 90 uA target, so no idle current can buy a pass device
nearer strong inversion at 10 uA (a bleed of 50 uA would save about 60 mV
of the 550 mV swing of Y).

Each attempt below ran in a scratch copy of the extracted core on the step
deck, at slow, 105 C, 2.7 V (B, the largest undershoot) and at slow,
-40 C, 3.6 V (A, where the 1 nF runs rang most on the landed path). Each
cell gives the undershoot in mV and ``ring_decay``. The engaged loop's
margin is estimated from the decay of B as 100 zeta, with zeta from the
per-half-cycle decay d as ln(1/d) / sqrt(pi^2 + ln(1/d)^2) (note 2.19).
These margins are estimates: one ``droop_loop`` run of attempt 2 with 1
(3 uA, slow, 105 C, 2.7 V, scratch copy) printed no figure, because its
operating point did not regulate (X at 0.62 V) with the bench's servo as
tuned for the design, and no other AC run was made for the attempts.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Attempt, the term it attacks
     - B
     - A
     - Engaged margin from B
   * - Design as built
     - 87.6, 0.366
     - 68.5, 0.412
     - about 30 deg
   * - 1, detector delay: MCG idling at twice its current (one of MR2's two
       fingers left out), so PD rests nearer conduction
     - 84.3, 0.374
     - 66.2, 0.411
     - about 30 deg
   * - 2, slew of Y: MPD1 at twice the width
     - 80.0, 0.628
     - 61.7, 0.638
     - about 15 deg
   * - 2 with 1
     - 75.3, 0.628
     - 59.1, 0.631
     - about 15 deg
   * - 2 with 1, R_D at 0.67, 1.5 and 2 times its length
     - 77.2, 0.536; 73.3, 0.750; 72.0, 0.827
     - 61.0, 0.513; 56.8, 0.769; 55.4, 0.851
     - 19 deg; 9 deg; 6 deg
   * - 3, tail: R_Z at twice, C_Z at half (the same zero)
     - 84.1, 0.470
     - 66.3, 0.473
     - about 23 deg
   * - 3 with 2, 1 and R_D at 0.67 times
     - 74.6, 0.679
     - 59.6, 0.587
     - about 12 deg

Every attempt that shortens the detector delay or the slew of Y raises the
engaged loop's gain, and the ring grows with it: the least undershoot at B,
72.0 mV, rings at 0.827 per half cycle, and no attempt holding
``ring_decay`` at 0.5 comes below 84 mV at B. The order of the targets puts
the damping rows before the stretch, so none was kept. Attempt 3 halves the
tail (settle 3.75 mV against 7.03 mV, mean error 0.2 us to 1 us 4.8 mV
against 17.0 mV) but barely moves the first dip (84.1 mV), raises the ring
to 0.470 and the late rise after the release to 2.48 mV at B against the
2 mV row. Attempt 1 alone gains 3.3 mV with the damping held, but it
doubles the idle pull-down of Y, whose rest gain cost the 5 mA margin
(note 2.17) and whose share against the copy's current is the mismatch
hazard of note 2.12, neither run for this attempt; for 3.3 mV, which
leaves the row's verdict unchanged, it was not kept.

The budget bounds the stretch on this path. Reaching 60 mV at B needs the
pass device at full current about 10 ns sooner, which is a Y slew about
twice as fast from a detector that answers within the edge; this path gives
both only through the engaged loop's gain, which the ring limits. A path
that delivers a charge to Y sized by the needed swing rather than a current
that follows VOUT, or a pass device held nearer strong inversion at light
load at an idle cost above the quiescent target, is what would be left; the
first is a new detector, the second breaks the 90 uA target.
``undershoot_stretch`` stays open in signoff/pending at 87.6 mV (best
figure 67.2 mV at fast, -40 C, 3.6 V), after these three attempts.

The mismatch row ``mm_undershoot`` was tightened from 100 mV to 96 mV: the
worst nominal figure 87.6 mV (slow, 105 C, 2.7 V, where the row sits),
plus the range of its 24 samples in the last clean sign-off run (84.65 mV
to 91.08 mV, 6.4 mV, sigma 1.90 mV), plus 2 mV for the time step (0.5 mV,
note 3.18) and another draw of the samples.

2.23 Release with X nearer the clamp
------------------------------------

The release overshoot stays at 62.7 mV to 81.9 mV over the corners against
the design's 60 mV target. Note 2.11 found it set by the delay of X: M1's
excess current must lift X from its rest (0.38 V to 0.41 V at slow) to the
threshold of MXD before the clamp and the Y pull-up act. One new attempt on
the damped path, in a scratch copy of the extracted core on the step deck,
raised X's rest by lengthening R_X, so that the clamp and pull-up act
sooner. Points: slow, -40 C, 2.7 V (R, the worst release), tt, 3.3 V, 27 C
(N) and fast, 105 C, 3.6 V (H). The quiescent current is the supply
current before the step less the 10 uA load.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - Release overshoot R, N, H (mV)
     - Release settle R (mV)
     - Quiescent current at N (uA)
   * - Design as built, R_X 300 kOhm
     - 81.9, 72.1, 62.7
     - 8.2
     - 89.1
   * - R_X 400 kOhm (X rests at 0.50 V at R)
     - 68.9, 58.7, 56.4
     - 4.5
     - 91.7; 13 uA more at H
   * - R_X 500 kOhm (X at 0.62 V at R)
     - 54.5, 53.3, 58.7
     - 2.0
     - 106.3; 54 uA more at H
   * - R_X 500 kOhm, clamp at 2 of its 8 fingers
     - 54.2, 53.7, not run
     - 15.7
     - 94.8
   * - R_X 500 kOhm, no clamp
     - 54.3, 54.0, not run
     - 24.9
     - 90.9

With R_X at 500 kOhm the release meets 60 mV at every point run, and the
pull-up does that work: without the clamp the overshoot is the same. At
the points where the release rows fail it gives a release settle of
4.56 mV at tt, -40 C, 3.6 V (10.08 mV as built) and a late rise of 2.93 mV
at fast, -40 C, 3.6 V (3.10 mV), so it would close the release settle but
not ``release_ring_late``. But X then rests where the 40x clamp, its diode
and the pull-up mirror conduct: the quiescent current at
tt rises by 2.6 uA to 17 uA, over the 90 uA target, which comes before the
release in the order of the targets, and by up to 54 uA at the fast, hot
corner. A smaller clamp brings the quiescent current back only as far as
the release settle error leaves the 10 mV target (note 2.11: the clamp
returns VOUT after the pass device has cut off). The design is kept as
built, and ``release_overshoot`` stays open in signoff/pending with its
figure. A clamp that idles off however near X rests to its threshold, for
example one whose gate is lifted only by the slope of VOUT, is left to a
later release detector.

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

3.11 Operating points of the AC testbenches
-------------------------------------------

``optran 0 0 0 10n 60u 20u`` made every operating point of ``loop`` and
``psrr`` a 60 us transient, five a ``loop`` run and two a ``psrr`` run. In
ngspice 45 the ramp of that transient scales only the DC current sources, by
(1 - cos(pi t/ramp))/2 with no stop, and steps the voltage sources, so the
load is whole only at an odd multiple of the ramp (small test circuits,
schematic). 30 us with a 20 us ramp ended at half the load and moved
pm_fast by up to 2.3 deg. The transient was cut to 25 us with a 25 us ramp,
which moved no figure by more than 0.08 deg or 0.04 dB at the 24 ``loop``
and 12 ``psrr`` points (schematic), and then Newton with gmin and source
stepping was put ahead of it, which found the regulating point at all 36
points and in all 48 mismatch runs of ``loop_fast`` on the extracted core.
pm_fast moved by 0.02 deg (53.27 deg to 53.25 deg at slow, 5 mA, 105 C,
3.6 V) and the mismatch rows by 0.01 deg. ``core_loop`` stopped with a time
step too small at 4 of 24 points (slow, -40 C) after the detector was
redrawn, and gmin and source stepping ahead of its power-up found all 24,
which it had not done on the landed core (note 3.8).

The regulation gate took VOUT within 20 mV of 1.200 V. Untrimmed parts
under mismatch sit up to 21 mV off at code 16 (``loop_fast`` sample 18,
schematic), so the window is now 45 mV, the untrimmed error that the trim
reach covers. The other windows stay.

3.12 Sign-off time with the mismatch rows
-----------------------------------------

The mismatch rows add 48 fast-loop and 24 step runs. The following table
gives the CPU minutes of each testbench, as ``scripts/bench_cpu.py`` reads
them from the run folders: each run is one ngspice thread, timed from its
first deck to its last log. The landed column comes from a clean clone of
the landed design, its two configurations run with ``-j 4`` each, and from
the one run of the mismatch rows on the landed core (note 2.14). The new
column comes from the clean-clone ``.ci/run`` of this design, with the
configurations at 5, 2 and 1 eighths of the eight cores. A run that waits
for a core is counted while it waits, so the count reads above the user
time when the cores are full.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 16 16 18

   * - Configuration
     - Testbench
     - Runs
     - Landed (CPU-min)
     - New (CPU-min)
     - Change
   * - dinlo
     - dc
     - 13
     - 15.8
     - 11.3
     - none
   * - dinlo
     - iq
     - 1
     - 0.4
     - 0.5
     - none
   * - dinlo
     - loop
     - 24
     - 60.7
     - 27.5
     - Newton first, 25 us power-up (note 3.11)
   * - dinlo
     - model
     - 3
     - 7.7
     - 12.6
     - seven droop nodes fitted (note 5.9)
   * - dinlo
     - psrr
     - 12
     - 11.8
     - 5.5
     - as loop
   * - dinlo
     - ramp
     - 12
     - 15.7
     - 12.7
     - none
   * - dinlo
     - startup
     - 24
     - 11.4
     - 18.6
     - none
   * - dinlo
     - step
     - 12
     - 12.9
     - 26.7
     - none
   * - dinlo
     - trim
     - 30
     - 89.2
     - 41.1
     - none
   * - dinlo_core
     - core_loop
     - 24
     - 18.0
     - 14.3
     - Newton first (note 3.11)
   * - dinlo_mismatch
     - loop_fast
     - 48
     - 27.0
     - 39.7
     - new row
   * - dinlo_mismatch
     - step
     - 24
     - 19.5
     - 59.1
     - new row
   * - dinlo_top
     - step
     - 2
     - new
     - 8.0
   * - all
     - 
     - 281
     - 290.2
     - 296.1
     - 

Without the mismatch rows the landed testbenches took 243.7 CPU-min by this
count, against 225 CPU-min of user time for the landed CI run of the
review. The clean-clone ``.ci/run`` of this design took 36.6 min of wall time
and 224.3 CPU-min (user time of the whole run, with the layout, DRC, LVS,
extraction and pytest), all three configurations ending in SIGNOFF PASS
with the release bars. The regulator's configuration is the longest at
35.3 min of ``spec``; the mismatch configuration ended after 25.2 min and
the core's after about 8 min, so the last ten minutes run on five cores.
On the landed decks the 48 margin runs alone would have taken about
121 CPU-min at 151.8 s a ``loop`` run.

``loop_fast`` is the fast loop of ``loop`` alone, with three operating points
a run, and it prints the same pm_fast_deg as ``loop`` at all 24 points
(schematic). An earlier load step in ``step`` (32 us instead of 40 us) kept
its figures within 0.04 mV but saved only about a tenth of its time, so it
was not taken.

3.13 Testbenches on a fresh clone
---------------------------------

``make regulator`` on a fresh clone stopped at once, because every run
extracts the drawn core and only ``.ci/run`` drew it first. The GDS is now
a file target of the Makefile that every simulating target depends on, and
``.ci/run`` removes build/ and calls ``make check`` alone, so CI makes the
venv and the layout as a fresh clone does. ``make regulator`` on a clean
clone with an empty HOME then ran to the end in 4.4 min.

3.14 Fast-loop margin in two testbenches
----------------------------------------

``loop_fast`` first carried its own copy of the fast-loop measurement of
``loop``. Both now include benches/fast_margin.spice. A second ``.control``
block left in the plot of the last AC analysis reads ``regulating`` as false
without an error (small test deck), which would have skipped the outer loop
in silence, so the shared block returns to the operating-point plot. After
the change ``loop`` gave 57.925 deg and 84.247 deg and ``loop_fast``
56.685 deg to 58.978 deg over its 24 samples (fast, 5 mA, -40 C, 2.7 V),
the same as before it.

3.15 Operating point of the engaged-loop testbench
--------------------------------------------------

The first ``droop_loop`` deck ran an idle operating point, then fed QH its
sink's idle current plus ``iengage`` and held X at its idle level with an
integrator into Y on 1 F. At tt, 3 uA Newton either found a point with Y
at -5.7 V and VOUT at 3.16 V or failed, and then the transient fallback of
25 us left the integrator empty with M2 off (X at 0.585 V). The regulation
gate refused both. The extra operating point also renamed the AC plots (ac2
in place of ac1), so benches/fast_margin.spice found no ``ac1.tv``. Three
causes were found.

* With a fixed QH feed, a pull-down that starves M2 raises the current of
  M1 and of its copy, which lowers MCG and the pull-down (the sink rose by
  4 uA with the servo off). The X servo has to overcome that loop, and
  Newton found no regulating point with it in either form tried.
* The pull-down fed into Y through 1 Ohm put the low-pass node under 1 uV,
  ngspice's voltage tolerance, and Newton failed. Through 1 MOhm, at 1 V a
  microampere, the same feed converges.
* QF follows QH at DC, so MCD and MSH stay partly on and a fixed feed does
  not set MCG (they still carried 4.4 uA at MCG 0.92 uA, tt).

The deck now runs one operating point. A servo on a replica of MD feeds QH
until MCG carries ``iengage``, and Y is fed the current of a replica of
MPD1, both through low-passes of 1 F. The servo gain is 100, because 300
and 1000 failed Newton at tt, 1 uA, so MCG falls short by about 1 % of the
QH feed (0.92 uA at 1 uA, 7.81 uA at 8 uA). The low-passes leave the AC
figures unchanged to the last digit with 10 F (slow, 105 C, 2.7 V, 3 uA).
A fallback point leaves MCG at its idle current, and the deck then prints
no figure.

3.16 Sign-off time with the damping rows
----------------------------------------

The damping rows add eight ``step`` runs (four partial steps and four
arrays), two ``pattern`` runs and 24 ``step`` runs of ``mm_ring_decay`` at
3.6 V beside the 24 at 2.7 V. Before they landed their cost was estimated
from scratch runs of the same decks on the extracted core, about 70 s a
step run and 75 s a pattern run, against the CPU table of note 3.12.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 14 16 16

   * - Configuration
     - Testbench
     - Runs before
     - Runs now
     - Before (CPU-min)
     - Estimate (CPU-min)
   * - dinlo
     - step
     - 12
     - 20
     - 26.7
     - 24.5
   * - dinlo
     - pattern
     - 0
     - 2
     - 3.0
     - 2.5
   * - dinlo_mismatch
     - step
     - 24
     - 48
     - 59.1
     - 56
   * - all three configurations
     -
     - 227
     - 261
     - 229.4
     - about 277

The mismatch configuration grows from about 50 to about 82 CPU-min and the
regulator's to about 180, so the shares of the cores (Makefile,
``SHARES``) moved from 5, 2 and 1 eighths to 5, 3 and 1 for the regulator,
the mismatch and the core configurations. They add up to nine because the
core configuration ends in the first third of the run and its core then
serves the others. With those shares the regulator's 180 CPU-min on five
cores set the wall time at about 36 min plus the layout, extraction and
tests.

The clean-clone ``.ci/run`` of this design, alone on the eight cores with
an empty HOME, took 40.5 min of wall time and 297 CPU-min of user and
system time for the whole run. The regulator's ``spec`` took 38.9 min, the
mismatch configuration's 34.6 min and the core's 7.1 min.
``scripts/bench_cpu.py`` on its run folders, which counts a run's wait for
a core,
gave 19.9 CPU-min for the 20 ``step`` runs, 2.1 for the two ``pattern``
runs and 47.6 for the 48 mismatch ``step`` runs, within the estimate, and
308.4 CPU-min for all 261 runs. Two more clean-clone runs, with only the
documentation changed, gave the same figures in 43.8 min and 48.5 min of
wall time and 320 and 354 CPU-min. The CPU time of the same work grew by a
fifth over the three runs, so the machine itself ran slower, and the run
meets the 45 min bound only on the faster two; the regulator's ``spec``
(38.9 min to 46.3 min) sets it. An earlier run of the same design beside
other jobs took 56 min. A fourth clean-clone run, documentation changed
only, took 51.6 min and 382 CPU-min. After the stretch and release work of
notes 2.22 and 2.23, which changed no circuit and added no row, a clean
clone with an empty HOME ran green in 42.0 min and 306 CPU-min, the
regulator's ``spec`` taking 40.2 min and the mismatch configuration's
35.3 min, with the same verdicts and figures.

3.17 Engaged-loop testbench on the damped core
----------------------------------------------

On the damped core (note 2.20) Newton, gmin and source stepping found no
operating point of ``droop_loop`` with the path engaged, at tt, 1 uA, with
the servo gain at 100 and at 30, and with 200 gmin and source steps. The
25 us transient fallback then left the 1 F low-passes empty and the deck
printed no figure. The low-passes are now 1 pF, so the servo settles
within the fallback: MCG reached 7.77 uA to 7.89 uA of 8 uA and 2.61 uA to
2.84 uA of 3 uA at the three points, but only 0.37 uA of 1 uA at tt, where the QH feed barely moves
MCG while QF follows QH. The 1 uA point therefore prints no figure, and
``make droop-loop`` on this core runs 0, 3 uA and 8 uA. The poles of the
low-passes, 1.6 kHz and 160 kHz, lie 40 times or more below the lowest
crossing. At tt, 8 uA, low-passes of 0.3 pF gave 28.3 deg at 34.2 MHz
(MCG 7.76 uA) against 25.9 deg at 35.1 MHz (7.89 uA) with 1 pF. The margin
falls by about 2 deg a microampere there, so the current accounts for
0.3 deg, and the rest, about 2 deg at 0.3 pF, scales with the low-passes'
bandwidth to about 1 deg at 1 pF (estimate from the two runs). The table of
note 2.20 may therefore read up to about 1 deg high.

3.18 Ring figures against the time step
---------------------------------------

The ``step`` testbench runs with a 5 ns maximum step. Its deck at slow,
105 C, 3.6 V, where ``ring_decay`` is largest, was run again from the
sign-off run's folder with ``tran 1n 60u 0 1n`` (extracted core). The
figures moved as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - 5 ns
     - 1 ns
   * - ``undershoot_mv``
     - 83.52
     - 84.01
   * - ``ring_decay``
     - 0.423
     - 0.410
   * - ``ring_late_mv``
     - 0
     - 0
   * - ``settle_mv``
     - 6.759
     - 6.758
   * - ``overshoot_mv``
     - 73.11
     - 73.45
   * - ``release_ring_decay`` and ``release_ring_late_mv``
     - 0 and 0
     - 0 and 0

The ring's dips lie 46 ns and 47 ns apart at 1 ns and 48 ns and 55 ns at
5 ns, where the extremes fall on the coarser grid. The figures do not
depend on the time step beyond 0.5 mV and 0.013 of decay, well inside the
rows' room (0.077 of decay at this point).

3.19 Transient fallback of the AC operating points on the damped core
---------------------------------------------------------------------

On the landed core Newton with gmin and source stepping found every AC
operating point (note 3.11). On the damped core the sign-off run fell back
to the 25 us transient at two of its 36 points (``loop`` at tt, 5 mA,
-40 C, 2.7 V and ``psrr`` at tt, -40 C, 2.7 V) and in 5 of the 48
``loop_fast`` mismatch runs (fast, -40 C, 2.7 V: samples 1, 3, 8 and 23 at
10 uA and 13 at 5 mA), and signoff notes it. Each passed the regulation
gate of benches/ac_start.spice, and its figures lie among those of its
neighbours: 59.69 deg at tt, 5 mA, -40 C, 2.7 V against 59.95 deg at
3.6 V, and 63.06 deg to 64.18 deg in the five samples against 62.99 deg to
64.38 deg over all 24 at 10 uA. ``psrr_10k_db`` reads 74.9 dB at the
fallback point against 68.6 dB at 105 C, the highest of the 12 points; the
row's worst, 46.5 dB at fast, 105 C, 3.6 V, ran on Newton's point. Which
new node stalls Newton was not run down.

3.20 Sign-off time with the drawn leaves
---------------------------------------

With the four leaves extracted, a ``step`` run at tt, 3.3 V, 27 C took
87.2 s of CPU against 68.7 s with the core alone extracted, the two run
side by side from the same decks. The extractions hold 2,482 capacitors,
1,237 of them in the divider, against 654 in the core alone, and the number
of time points did not change. Every regulator run grows by about a
quarter, which would have carried CI well past 50 min, so the benches that
read settled levels now take longer time steps.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Testbench
     - Step before
     - Step now
     - Figures, before against now
   * - ``dc``
     - 10 ns
     - 50 ns
     - The same to 1 uV at the four slow points, in about a third of the
       time
   * - ``ramp``
     - 10 ns
     - 20 ns
     - The same at all 12 points (0 mV to 0.001 mV); 50 ns stopped two
       runs with a time step too small (note 4.9)
   * - ``trim``
     - 20 ns
     - 100 ns
     - Two samples at tt: the same codes and the same error after trim,
       the untrimmed error within 0.005 mV, in 0.4 of the time; ten
       samples at slow ran through

The following table gives the CPU minutes of each testbench from the
clean-clone run of this design, as ``scripts/bench_cpu.py`` reads them
(each run from its first deck to its last log, so a run's wait for a core
counts), beside the run at the end of note 3.16.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 22 22

   * - Configuration
     - Testbench
     - Runs
     - Note 3.16 (CPU-min)
     - Now (CPU-min)
   * - dinlo
     - dc
     - 13
     - 17.6
     - 11.3
   * - dinlo
     - iq
     - 1
     - 0.4
     - 0.5
   * - dinlo
     - loop
     - 24
     - 34.3
     - 27.5
   * - dinlo
     - model
     - 3
     - 16.8
     - 12.6
   * - dinlo
     - pattern
     - 2
     - 3.4
     - 3.0
   * - dinlo
     - psrr
     - 12
     - 9.1
     - 5.5
   * - dinlo
     - ramp
     - 12
     - 24.7
     - 12.7
   * - dinlo
     - startup
     - 24
     - 15.6
     - 18.6
   * - dinlo
     - step
     - 20
     - 25.9
     - 26.7
   * - dinlo
     - trim
     - 30
     - 95.5
     - 41.1
   * - dinlo_bias
     - bias_block
     - 12
     - new
     - 1.5
   * - dinlo_core
     - core_loop
     - 24
     - 15.1
     - 14.3
   * - dinlo_divider
     - divider_block
     - 3
     - new
     - 1.2
   * - dinlo_ea
     - ea_block
     - 3
     - new
     - 12.8
   * - dinlo_mismatch
     - loop_fast
     - 48
     - 67.4
     - 39.7
   * - dinlo_mismatch
     - step
     - 48
     - 59.6
     - 59.1
   * - dinlo_top
     - step
     - 2
     - new
     - 8.0
   * - all
     - 
     - 281
     - 385.4
     - 296.1

The three configurations of the drawn leaves run on one eighth of the
cores each (Makefile, ``SHARES``), as the core's does, and end within the
first third of the run. The ``ea_block`` testbench, the row of
``signoff/dinlo_ea.toml``, takes about six minutes a run on the extracted
EA, which holds three instances of the amplifier. Which of its analyses
takes the time was not measured.

The clean-clone ``.ci/run`` of commit 2722808, alone on the eight cores
with an empty HOME, took 45.8 min of wall time and 351 CPU-min of user and
system time, against 51.7 min and 374 CPU-min for the run at the end of
note 3.16. Its ``model`` run at fast stopped on a warning of a failed gmin
stepping that source stepping had followed with a valid point, which
dinlo/model_bench.py counted as a failure. Such a warning is no longer a
failure, and the run at fast then gives model_match 1.27 %. The bench
table counts the wait for a core, so the regulator's runs show more time
than their CPU alone, most in the first third of the run, when twelve
jobs of the six configurations share the eight cores.

The table's last column is read from the clean-clone run of commit c07b7ba,
which adds the top cell's configuration, ``signoff/dinlo_top.toml`` (its
DRC, LVS, LEF and extraction of the flat macro, two ``step`` runs on that
extraction and one planted fault), on one eighth of the cores. That run,
alone on the eight cores with an empty HOME, took 34.1 min of wall time and
260.0 CPU-min of user and system time; the run of commit 205ac6a before
it, with another job on the machine for part of its time, took 41.4 min
and 276.4 CPU-min. A ``step`` run on the flat macro takes about four
minutes, against about 80 s on the leaves joined by the wrapper,
which is why the top cell's row runs at its two points only (review R18).

3.21 Planted faults drawn side by side
--------------------------------------

The first clean-clone run with the drawn faults reported
``divider_half_swap`` as not caught, because its build failed. Each fault
is planted in a copy of the project and drawn there with ``make layout``,
and signoff builds the copies side by side. The kit's PCell library writes
each preprocessed module to a fixed file name in the temporary folder,
loads it and removes it, so one draw removed the file that another was
loading (``FileNotFoundError: /tmp/bondpad_code_pre.py``). layout/sg13.py
now gives each draw its own temporary folder before the library loads, and
six draws of ``dinlo_ea`` side by side all ended without error.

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

4.7 Bias, EA and divider drawn
------------------------------

Each of the three blocks is drawn by its own script in layout/ and held to
DRC, LVS and one row of its own in its configuration (``signoff/dinlo_bias.toml``,
``signoff/dinlo_ea.toml``, ``signoff/dinlo_divider.toml``). Three figures
moved on the extracted blocks.

* Every straight rppd piece has its own two heads of about 70 Ohm, so ten
  13 um pieces of a degeneration resistor of the EA came out 1.9 % above one
  130 um body, and gm fell from 19.44 uS to 19.20 uS at tt. The netlist now
  holds ten pieces of 12.755 um each, which gives 19.43 uS on the extracted
  block (``ea_block``, tt). The bias resistor, given as l=70u with four
  bends, which the kit models as 352.9 um straight, was first drawn as ten
  pieces of 35.29 um, and its current read 0.985 uA against 0.997 uA on the
  schematic (``bias_block``, tt, 3.3 V, 27 C). The pieces are now 34.93 um,
  written as ten resistors in the netlist too, which gives 1.0025 uA (note
  4.9).
* The first bias layout took 2.95 us to start at slow, 105 C, 2.7 V
  (schematic 1.32 us), from the capacitance of the start-up node ST. Its
  bars were shortened and xmsu drawn with source and drain exchanged, so ST
  leaves it beside the other start-up devices, and the start now takes
  1.86 us there (``bias_block``, extracted). No row judges the bias start
  alone. The regulator's ``startup`` row includes it.
* The tap capacitance of the divider rose from 157 fF to 269 fF, about
  1.5 fF a tap from the bars and risers, which all meet at TAP through the
  tree. The tap pole fell from 6.8 MHz to 4.0 MHz at tt and to 2.7 MHz at
  slow (``divider_block``), still more than thirty times the outer loop's
  crossover of about 72 kHz (``loop``, tt).

The EA's phase lag at 150 kHz rose from 8.74 deg to 9.49 deg at tt, and its
input pair carries about 52 fF of wiring on INP and on INN. The systematic
offset is unchanged at -0.056 mV.

4.8 Planted faults on the drawn blocks
--------------------------------------

A patch to the netlist of a drawn block changes only what LVS compares, so
the three circuit faults are now drawn: the bias resistor at half length,
the riser from the unit array to the tap strips on the wrong head of the
last upper unit (the upper leg one unit short) and the gate wires of the
tree's last level swapped. LVS refuses each layout, and signoff still
extracts it, so the regulator's rows simulate the drawn slip. The following
table gives the block figures of each fault in a copy of the project at tt
(``bias_block`` and ``divider_block``, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Figure with the fault
     - Without
   * - Bias resistor drawn at half length
     - 3.27 uA (``ibn_fvf_ua``)
     - 0.985 uA
   * - Upper leg one unit short
     - 0.61850 V (``vtap_c16_v``)
     - 0.59998 V
   * - Tree's last level swapped
     - 0.62498 V (``vtap_c16_v``)
     - 0.59998 V

The model takes its divider law from the divider's own taps, so the drawn
node slip moves its output with the transistors'. At tt, 3.3 V, 27 C the
model's VOUT at code 16 (VREF times div_g0 + 16 div_g1 + 256 div_g2 from
``model_fit``) moved from 1.2000 V to 1.1641 V, 35.9 mV, and ``dc`` moved
from 1.2006 V to 1.1647 V, 35.9 mV, each on a copy with and without the
patch on the drawn divider.

4.9 Mismatch undershoot on the drawn leaves
------------------------------------------

The drawn leaves change the list of devices, so every mismatch sample is
drawn anew. The first clean-clone run on them (commit cac202c) read
``mm_undershoot`` from 81.6 mV to 96.6 mV with a sigma of 3.11 mV, against
84.6 mV to 91.1 mV and 1.90 mV on the earlier draw, and sample 1 missed the
design's own 96 mV at slow, 105 C, 2.7 V. Its undershoot showed no relation
to its output level before the step. Its deck, rerun with the bias
resistor's pieces shortened in the extracted netlist, gave the following.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Piece of the bias resistor
     - Unit current at tt
     - Undershoot of sample 1
   * - 35.29 um
     - 0.985 uA
     - 96.63 mV
   * - 34.83 um
     - 1.0073 uA
     - 95.39 mV
   * - 33.6 um
     - about 1.05 uA
     - 92.06 mV

Sample 1 moves by 0.55 mV for each percent of bias current, about twice
as much as the nominal undershoot (0.36 mV for the 1.2 % that the resistor
heads took). At
34.83 um the quiescent current at tt read 90.01 uA, over the 90 uA target,
so the pieces are 34.93 um: 1.0025 uA, 89.58 uA of quiescent current at tt,
and 95.66 mV in sample 1 (``step`` of ``signoff/dinlo_mismatch.toml``,
samples 1 and 2), 0.34 mV inside the row. The row rests on a thin margin in
one sample, and the spread of the new draw is wider than the earlier one.
Which devices carry sample 1's excess was not found: switching the mismatch
of one leaf off redraws the others.

The same run stopped ``ramp`` with a time step too small at about 43 us at
tt and fast, -40 C, 3.6 V, with the longest step at 50 ns. At 20 ns every
one of the 12 points runs and reads the same error as at 10 ns.

The shorter pieces failed DRC in the bias (Cnt.b and M1.b at the corners of
the resistor's substrate ring). The ring's sides abutted its bottom and top
taps, and the contacts of the two PCells fell 0.16 um apart at some widths
of the ring, so 34.83 um, 34.95 um and 34.98 um passed and 34.88 um,
34.90 um and 34.93 um failed. The sides now stop 0.4 um short of the bottom
and top taps and are joined to them on Metal1, as in the EA, and each
of 34.88 um, 34.90 um and 34.93 um now passes.

4.10 Top cell drawn
-------------------

layout/dinlo.py places the four drawn leaves as instances and draws every
wire between them, the power, a substrate ring around the core and the
pins; it also writes the LEF abstract build/lef/dinlo.lef. The EA, the bias
and the divider stand in one column, with a channel between the EA and the
bias and one between the bias and the divider; the core stands to their
right inside its ring, and a channel under all of them carries the pins'
nets. Each leaf's port is a Metal4 track inside it. A Metal5 exit leaves
the track by Via4 and runs straight to the leaf's edge, at an x where the
leaf has no Metal5 of its own, and ends on its net's Metal4 track in a
channel; nine Metal5 columns between the column of leaves and the core
join the channels. Metal4 runs along x and Metal5 along y, so nets cross
without vias, and no general router is used: each exit's place is written
in the script beside its reason.

The pass current sets the power wiring. The SG13G2 Process Specification
(section 2.15, Maximum Current Densities, 11 years at 105 C) rates Metal2
to Metal5 at 2 mA/um (IMAXM2 to IMAXM5), TopMetal2 at 16 mA/um (IMAXM7),
Via3 and Via4 at 0.4 mA, TopVia1 at 1.4 mA and TopVia2 at 10 mA a via. The
core joined the pass device's VIN and VOUT tracks above its top row to its
port tracks by Metal5 columns 2 um wide, 4 mA by that rating, and its upper
VIN track, 2 um of Metal4, carried the source current of the risers left
of its column, about 4.2 mA at full load where it met the column (a count
of the six source risers, 2.1 mA/um). No check of signoff judges current
density, so these are hand counts from the drawn core. The core's VIN
tracks and column are now 3 um (6 mA; ``WIDE`` in layout/dinlo_core.py),
which made the core 2 um taller (344.6 um, 62,355 um^2); each of the pass
device's six drain and six source risers is 1 um of Metal3 with eight Via3
or more (3.2 mA) for about 0.8 mA. The VOUT track above the pass device is fed from
the middle of its risers, 2.5 mA on each side of its 2 um; the top cell
draws 2 um more Metal5 beside the VOUT column, with 16 more Via4 onto the
upper track, so the column carries 8 mA. The VIN and VOUT exits, 3 um of
Metal5 (6 mA) with 24 or 36 Via4 on the port track, leave right beside the
columns, so that the pass current does not run along the port tracks, and
each goes straight down to its pin: six TopVia1 (8.4 mA), one TopVia2
(10 mA) and a 4 um TopMetal2 pad (64 mA).

The pins, on TopMetal2 along the bottom edge, are the only TopMetal2 of the
macro; the LEF obstructs Metal1 to TopMetal1 over the whole outline. The
substrate ring, 1 um of p-tap 1.0 um to 1.65 um from the core's outline,
is tied to the VSS track of the bottom channel.

``signoff run signoff/dinlo_top.toml`` (the top cell alone listed, flat):
DRC no violation, LVS 316 devices and 11 ports match, LEF size 388.63 um by
385.685 um with 11 pins, 3508 fF of wiring, area 148,846 um^2 (the leaves
together 118,276 um^2). The first draw passed DRC and LVS as drawn; the
bottom channel was then lowered by 9 um, which took 3,480 um^2 off. With
the core's wider VIN track, the first VIN exit's Via4 fell 0.2 um into the
core's own Via4 of its column (V4.a and V4.b); the exit now starts at the
column's edge. On the
flat extraction of the whole macro the ``step`` testbench reads 87.33 mV
of undershoot at slow, 105 C, 2.7 V and 76.02 mV at tt, and ``dinlo.ring``
on the same runs 0.368 and 0.376 of ring decay and no late ring after the
step. ``signoff/dinlo.toml`` with the loads below reads 87.22 mV and 0.369
at the slow point (both from the clean-clone run of commit c07b7ba).

The wire loads between blocks in spice/dinlo.spice are now the capacitances
of the top cell's wiring: each net's capacitance in the flat extraction less
what the leaves' own extractions hold on its ports (scripts/top_wire_loads.py,
``make wire-loads``), in fF:

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Net
     - Flat
     - Leaves
     - Wiring
     - Estimate before
   * - VCTRL
     - 186.8
     - 135.5
     - 51.3
     - 40
   * - FB (two halves)
     - 124.5
     - 60.3
     - 64.2
     - 30
   * - VREF
     - 112.9
     - 51.7
     - 61.1
     - 20
   * - ENB
     - 115.8
     - 104.6
     - 11.3
     - 20
   * - IBN_EA
     - 44.0
     - 34.5
     - 9.5
     - 15
   * - IBP_EA
     - 49.4
     - 36.2
     - 13.2
     - 15
   * - IBN_SH
     - 139.5
     - 91.9
     - 47.7
     - 15
   * - IBN_FVF
     - 135.4
     - 95.3
     - 40.1
     - 15
   * - IBP_FVF
     - 98.3
     - 44.4
     - 53.9
     - 15
   * - VOUT
     - 149.3
     - 108.1
     - 41.2
     - 200

Coupling from a net between blocks to any other net counts in full as load
to VSS in the wrapper. With these loads on the core as first drawn, 3
mismatch samples of ``step`` at slow, 105 C, 2.7 V
(``signoff/dinlo_mismatch.toml``) read sample 1 at 95.62 mV against 95.77 mV
with the estimates. The core redrawn with 3 um VIN tracks changes the
extracted device list, so every sample is drawn anew: the 24 samples of
``mm_undershoot`` then read 82.55 mV to 94.21 mV (sample 22) in the
clean-clone run of commit c07b7ba, against 81.06 mV to 95.77 mV before.

No MIM plate moves in this issue (review R20). The saving that plates over
other devices could give was estimated from the outlines, not drawn: the
EA's four C_CTRL plates take 127.6 um of its 225.7 um height over no device,
and the core's plates 211 um of its 344.6 um. With C_CTRL over the EA's own
devices alone the column of leaves would be lower than the core, so the
macro would lose about 16 um of height (some 4 %); with the core's plates
also over its devices (which review R20 keeps off the detector, X and VG)
the macro could fall to about 240 um of height, some 37 % of its area.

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

5.9 Model of the self-referenced droop path
-------------------------------------------

The first whole sign-off run on the redrawn core gave no model_match value
at tt, slow or fast: the ``model`` testbench stopped with "dinlo_core is not
the extracted core (no net xfvf_q)", because Q is no longer a net of the
core. The model now has the nodes ND, QH, QF, VBH, N1, PD and SD of the new
path, each device as its own law. Two changes to the fit were needed.

* ND and QH carry conductances as large as their capacitive admittance
  above 20 MHz, so a node's capacitance could not be read from its own
  admittance alone. Every node that holds charge is now driven in turn,
  and the inverse of the matrix of transfer impedances splits each node's
  capacitance from its couplings and conductances. Each coupling is read as
  the charge that the swinging node puts on the quiet one, because the
  kit's transcapacitances are not reciprocal.
* MCG, MR2 and MD have their bulk off their source. They are swept where
  they sit (MCG with its gate at the resting VBH, MR2 under MR1, MD over R_D
  in the core at rest), so that each law carries the body effect along its
  own path.

The ``model`` testbench then gave these figures on the extracted core, each
corner at its own supply and temperature:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference
   * - tt, 3.3 V, 27 C
     - 74.0
     - 74.1
     - 0.15 %
   * - slow, 2.7 V, -40 C
     - 75.9
     - 74.6
     - 1.63 %
   * - fast, 3.6 V, 105 C
     - 75.3
     - 76.3
     - 1.35 %
