.. cload_ring_decay_small_2.rst    Attempt 2 at 0.5 nF of array capacitance

Attempt 2: M_Z doubled
======================

Change: the damped path of attempt 1 with R_D at 30 um and a second 3 um M_Z
beside the first, in a scratch copy of the extracted core (design notes
2.20). Run: step deck, slow, -40 C, 3.6 V, cload 0.5n.

Result: ring_decay 0.515, undershoot 90.6 mV. A lower impedance of Y moves
the Y pole up and damps the engaged loop, but at 1 nF the release overshoot
rose to 82.3 mV (slow, 105 C, 2.7 V) against the landed 81.6 mV at worst, and
the release settle to 12.2 mV at slow, -40 C, 3.6 V against its 10 mV target,
so M_Z was kept at 3 um.
