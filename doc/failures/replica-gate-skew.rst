Replica gate skew
=================

What failed
-----------

Only the replica has pass switches in its follower gates, so its edges reach the
summing amplifier later than the pad's. The first transistor lane showed 23.3 mV
of residual echo at the worst phase at tt against 19.2 mV at its own sampling
instants. The replica block bench, run on the first replica with the deck of
this note's fix, gives the pad-to-replica skew of the zero crossings (positive
when the replica is later) at the code that balances mid-run:

========= ==== ========= =================
corner    code skew      worst-phase echo
========= ==== ========= =================
tt        10   +1.96 ps  27.0 mV
ss_hot    31   +4.22 ps  33.3 mV
ss_cold   28   +0.60 ps  12.8 mV
ff_cold   0    -0.47 ps  16.1 mV
========= ==== ========= =================

Cause
-----

The 32-fin NMOS pass switch in front of the replica's 768-fin follower gates
lags, and a second part follows temperature. A scratch replica with its follower
gates tied straight to the pre-driver outputs showed +1.2 ps at ss_hot and
-1.3 ps at ff_cold, against +5.0 ps and +0.2 ps with the switch (bench with the
earlier 5 kohm summing load). The switch thus lags by 1.6 ps (ff_cold) to
3.8 ps (ss_hot), and the quarter-scale output stage runs faster than the driver
when cold. No match of the gate path alone removes that part.

Attempts
--------

Every figure below is at tt unless stated, from the replica bench with the
earlier 5 kohm summing load, and echo is the worst over every phase.

1. A dummy switch in the driver's gate path removed the skew (0.4 ps, 14 mV) but
   slowed the driver's edge by 2.3 ps (see Driver dummy pass switch).
2. A larger replica switch without a dummy: 64 fins gave 1.7 ps with a driver
   edge of 17.8 ps, 128 fins gave 1.2 ps with 18.6 ps, against 2.9 ps and
   17.6 ps. The switch's channel loads the pre-driver, so the driver slows.
3. Bootstrapped switch gates, each fed from muteb through 20 kohm so that it
   follows the channel: 3.0 ps at 32 fins and 1.1 ps at 128 fins, no better
   than the plain switch, because the follower gate is most of the load.
4. A smaller pad copy (C2, C3) with the first code range: 28 fF gave 2.0 ps and
   27.6 mV, 12 fF gave 0.4 ps and 18.2 mV, 7 fF gave -0.1 ps and 18.9 mV. The
   first release's two-run code sweep (short silent runs of the lane deck, outside
   signoff) predicted 22.2 mV at 37.5 fF, 18.7 mV at 24 fF, 17.4 mV at 18 fF and
   17.7 mV at 12 fF.

Fix
---

The pad copy is now 15 fF a leg, so the replica's output pole leads by about what
its gate switch lags, and the driver is untouched. With the re-centred code range
(see Replica code range), the replica bench gives:

========= ==== ========= =================
corner    code skew      worst-phase echo
========= ==== ========= =================
tt        12   +0.68 ps  17.1 mV
ss_hot    21   +2.49 ps  21.4 mV
ss_cold   18   -1.00 ps  10.2 mV
ff_cold   5    -0.93 ps  23.7 mV
========= ==== ========= =================

The largest skew falls from 4.2 to 2.5 ps, but the 3.5 ps spread from hot to cold
remains, and it is open. In the transistor lane at tt, with the codes that the
logic finds on the model, the residual echo at the worst phase went from 30.9 mV
with the first replica to 23.9 mV, and 4 mV of the rest is the two codes between
the mid-run balance and the least worst-phase echo (see Replica code range). The ff_cold rows are not comparable, because the first
range left the replica 4.3 % short of balance there. A fixed capacitor cannot
follow the switch, which is slowest when hot, nor the output stage, which is
fastest when cold.
