.. cload_ring_decay_small_3.rst    Attempt 3 at 0.5 nF of array capacitance

Attempt 3: lower gain of the path
=================================

Change, each in a scratch copy of the extracted core with the damped path of
attempt 1 and R_D at 30 um: the copy of M1 at one finger, R_D at 22 um, and
the slope capacitor at 2 pF (design notes 2.20). Run: step deck, slow, -40 C,
3.6 V, cload 0.5n.

Result: ring_decay 0.555 with undershoot 102.0 mV at 0.5 nF (copy at one
finger), 0.624 (R_D at 22 um) and 0.781 (2 pF). A lower gain costs the 1 nF
undershoot: R_D at 24 um already gives 88.2 mV at slow, 105 C, 2.7 V, above
the 88 mV target.
