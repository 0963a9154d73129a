.. release_ring_late_2.rst         Attempt 2 at the late rise after the release

Attempt 2: detector mirror length and R_D
=========================================

Change, in scratch copies of the extracted core: MND2 and MNI kept at 1 um
with R_D as 30 um of rppd, and MND2 and MNI at 0.5 um with R_D kept in
rhigh (design notes 2.21). Run: step deck, fast, -40 C, 3.6 V.

Result: 2.40 mV and 2.80 mV. The shorter mirror raises the dip after the
release by about 1.5 mV, and without it the 1 nF undershoot at slow, 105 C,
2.7 V is 97.5 mV against the 88 mV target.
