.. release_ring_late_1.rst         Attempt 1 at the late rise after the release

Attempt 1: landed droop path
============================

Run: ``signoff sim signoff/dinlo.toml step`` on the landed core, every
corner, both supplies and both temperatures, extracted.

Result: release_ring_late_mv 2.13 mV at fast, -40 C, 2.7 V, and 1.96 mV at
fast, -40 C, 3.6 V. The rise is the recovery from a dip of 8 mV to 10 mV below
the resting level that follows the release overshoot while the pass device is
off (design notes 2.11), not a ring: release_ring_decay reads 0 everywhere.
