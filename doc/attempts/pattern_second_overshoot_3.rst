.. pattern_second_overshoot_3.rst  Attempt 3 at the second overshoot of the pattern

Attempt 3: QH clamp and faster copy gate
========================================

Change, in scratch copies of the extracted core: an NMOS follower from VIN
that holds QH from falling far below its rest level, and R_GB at 250 kOhm so
that GB follows VG sooner. Run: pattern deck, slow, -40 C, 2.7 V.

Result: 2.12 mV and 2.17 mV. Neither reaches the dip after the release that
starts the bump.
