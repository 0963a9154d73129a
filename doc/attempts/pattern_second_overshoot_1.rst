.. pattern_second_overshoot_1.rst  Attempt 1 at the second overshoot of the pattern

Attempt 1: damped droop path as built
======================================

Run: ``signoff sim signoff/dinlo.toml pattern``, slow, 2.7 V, -40 C and
105 C, extracted core.

Result: 2.19 mV at -40 C and 0 at 105 C, against 0.72 mV on the landed path.
After each release VOUT dips 3 mV to 4 mV below rest while the outer loop
gives back the integral of the overshoot, the droop path answers the dip, and
VOUT rises about 2 mV above rest before it settles (design notes 2.21).
