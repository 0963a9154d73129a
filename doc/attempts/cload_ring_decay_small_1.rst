.. cload_ring_decay_small_1.rst    Attempt 1 at 0.5 nF of array capacitance

Attempt 1: damped droop path as built
======================================

Change: MND2 and MNI at 0.5 um, 0.4 pF from VSENSE to ND, R_D as 26 um of
rppd (design notes 2.20). Run: ``signoff sim signoff/dinlo.toml step``,
slow, 3.6 V, cload 0.5n, extracted core.

Result: ring_decay 0.687 at 105 C and 0.670 at -40 C, against 1.10 and 1.09
on the landed path, which limit-cycled for 1.2 us. Undershoot 113.9 mV and
93.9 mV. The limit cycle is gone, but the ring decays at about 0.68 per half
cycle, because half the array doubles the gain of the output integrator and
the engaged loop crosses higher among the detector poles.
