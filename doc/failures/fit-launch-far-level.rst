Launch run with the far source at its low level
===============================================

What failed
-----------

The fit's launch run was cut to one deck that steps the own driver once at
the middle replica code, then at each other replica code, and steps the far
source last. In the first version of that deck the far source sat at its low
level (0.24 V a leg) from the start. At tt the near pad step then differed
from the step of the separate launch runs by 5.9 mV in its edge, the through
step by 3.0 mV, and the replica steps by up to 1.1 mV. The summing gain fell
from 0.8994 to 0.8930.

Cause
-----

The far source behind its 50 ohm set the pads' common level and a
difference of about 110 mV at the near pad before the own edge. The driver's
output stage, and through its gates the pre-driver and the replica, then
ran at another operating point than in a link whose far end is silent, and
the summing amplifier saw a shifted input.

Fix
---

The far source now stays at its common level (far_cm, 0.35 V) while the own
driver steps, moves to its low level at the last own edge, and steps up
1.75 ns later (`far_shift` and `far_up` of the launch deck).

Replica copies on a matched load
--------------------------------

Before the single run, extra replicas at other codes were placed in one
run, each behind its own pre-driver and a driver into a matched 50 ohm load
in place of the line. Their steps differed from the real path's by up to
0.9 mV, and each copy cost as much CPU time as the real path, because the
device evaluation and not the line sets the cost. That version was dropped.
