.. release_ring_late_3.rst         Attempt 3 at the late rise after the release

Attempt 3: slope capacitor and R_D length
=========================================

Change, in scratch copies of the extracted core with the short mirror: the
slope capacitor at 0, 0.38 pF and 1 pF, and R_D at 26 um to 36 um of rppd
(design notes 2.21). Run: step deck, fast, -40 C, 3.6 V.

Result: 2.87 mV in every case, and 3.10 mV as built (signoff sim, extracted).
Neither moves the dip, which the release clamp and the pass device's
time off set. It is left to the work on the release overshoot.
