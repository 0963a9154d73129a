.. pattern_pd_left_3.rst           Attempt 3 at the pull-down after a release

Attempt 3: faster copy gate
===========================

Change, in scratch copies of the extracted core: R_GB at 250 kOhm and at
90 kOhm, so GB follows VG within 0.25 us and 0.09 us. Run: pattern deck, slow,
-40 C, 2.7 V.

Result: 66.2 mV and 66.5 mV. The rest of the rise answers the dip of VOUT
below rest that the outer loop leaves after each release, so the row waits for
the work on the release overshoot.
