.. pattern_pd_left_1.rst           Attempt 1 at the pull-down after a release

Attempt 1: damped droop path as built
======================================

Run: ``signoff sim signoff/dinlo.toml pattern``, slow, 2.7 V, extracted core.

Result: 81.0 mV at -40 C and 31.9 mV at 105 C (landed 79.5 mV and 30.2 mV).
The node runs show QF back at its resting level when PD rises, so the held
share of MSH is not the cause. VOUT dips 3 mV to 4 mV below rest after the
release and GB still sits 2.5 mV above its final level behind its 1 us filter,
so the copy carries about 20 % less than at rest and the path engages in part
(design notes 2.21).
