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
fingers against 6 uA give 40 % room.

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

3.3 Trim readings from operating points
---------------------------------------

The first trim run read VOUT at each code from an operating point with
alterparam and reset. At some codes the operating point failed to converge,
so no reading was printed. Readings are now taken from one transient that
steps the code every 10 us after start-up, and the held code is read from one
transient a temperature that steps VIN and load.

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
short of 0.4 V/us (``ea_block``).

4.3 Divider segment strips
--------------------------

Four strips per trim segment halved the step spread but raised the TAP
capacitance to 226 fF, which put the TAP pole at 3.3 MHz at the slow corner.
Two strips keep it at 4.7 MHz (``divider_block``).
