Summing amplifier start-up leak
===============================

What failed
-----------

The constant-gm reference is started by a 50 kohm resistor (R10) from the lift
node into the bias diode. It stays connected in operation, so the reference
current is the loop's own current plus a leak that follows vdd and ``rscale``.
Replacing it by 5 Mohm moved the net gain from 0.92 / 0.75 / 0.92 / 1.06 to
0.86 / 0.73 / 0.84 / 0.96 (tt, ss_hot, ss_cold, ff_cold) and the output common
mode from 451 / 400 / 473 / 505 mV to 496 / 427 / 515 / 560 mV.

Cause
-----

The leak is 10 to 16 % of the reference current, largest at ff_cold (high vdd,
low ``rscale``), so it raised the tail current most where the gain was already
high. Without it the gain spread falls from 1.41 to 1.30 across the corners,
but the lower current lifts the output common mode to 560 mV at ff_cold,
beyond 0.55 V, and the gain at ss_hot drops further.

Fix
---

None kept. The leak is not the cause of the low gain at ss_hot, and removing it
alone moves the common mode out of its window. A start-up that turns off once
the reference runs belongs in the next cut together with a common-mode loop.

Runs
----

Schematic netlist in a reduced copy of the ``sum_amp`` bench (operating point,
AC gain and a DC sweep of the pad over 450 mVppd, with the bench's two slicers
and wire loads), ngspice at each corner, run folder ``build/frontend/work``.
