Replica code switches stall the driver bench
============================================

What failed
-----------

Once the replica's code switches grew from 8 to 24 fins for bit 0 (384 fins for
bit 4), the driver block bench stopped at tt with "Timestep too small" at
2.099 ns, and ngspice named the branch of one of the static code sources. The
replica bench, with the same replica, ran at every corner.

Attempts
--------

Each of these stopped at tt at the same 2.099 ns, naming one code source or the
mute source: `reltol=1e-4`, `abstol=1e-10`, `gmin=1e-10`, a 0.5 ps step limit,
`rshunt=1e8`, code inverters of 8 fins instead of 2, another code (12), and code
switches of 16 fins for bit 0 or of 24 fins in one finger. Gear integration
stopped at 2.92 ns instead, and ran with `rshunt=1e8` beside it. `cshunt=1e-17` let the new replica through, but then
the first replica stopped at 1.93 ns. The first switch sizes, 8 fins for bit 0,
ran.

Cause
-----

Not found inside the model. Every static control in the bench was an ideal source
straight on nodes that reach only gates, as in Replica mute switches, and the
trouble moved from source to source as they were changed.

Fix
---

Both block benches now drive every static control through 1 kohm, as a logic
output would. The driver bench then runs at every corner with the new replica.
With the first replica at tt its figures are those of the ideal sources to the
last digit printed (17.63 ps edge, 129.3 mV headroom, 52.72 and 51.45 ohm).
