.. pattern_second_overshoot_2.rst  Attempt 2 at the second overshoot of the pattern

Attempt 2: longer memory of the threshold
=========================================

Change: 6 pF more from QF to VIN, so C_F is four times and QF moves less
while QH is pulled down by the release overshoot (scratch copy of the
extracted core). Run: pattern deck, slow, -40 C, 2.7 V.

Result: 1.82 mV, within the 2 mV limit, but PD still rises 77.3 mV after the
release (pattern_pd_left), and an 8 pF plate would also slow the start of QF.
It was not kept.
