.. pattern_pd_left_2.rst           Attempt 2 at the pull-down after a release

Attempt 2: longer memory and a QH clamp
=======================================

Change, in scratch copies of the extracted core: C_F at four times (8 pF),
and an NMOS follower from VIN on QH. Run: pattern deck, slow, -40 C, 2.7 V.

Result: 77.3 mV and 79.6 mV. The memory of the threshold is not what holds PD
up.
