Driver dummy pass switch
========================

What failed
-----------

To match the replica's gate path, an always-on NMOS pass switch of 128 fins
(the replica's 32-fin switch scaled by four, gate at vdd, same junction areas per
fin) was placed between each pre-driver output and the driver's follower gate,
with an off 32-fin device on each gate for the replica's mute pull-down. In the
replica block bench, then with a 5 kohm summing load, at tt the pad-to-replica
skew fell from 2.9 ps to 0.4 ps and the worst echo over every phase from 33 mV
to 14 mV. With the off devices left out, the first release's two-run code sweep
(short silent runs of the lane deck, 32 UI, run outside signoff) predicted
the least worst-phase echo over the codes to fall from 22.2 to 14.7 mV at tt,
from 16.8 to 9.1 mV at ss_hot and from 15.5 to 11.3 mV at ss_cold, and to stay at
23.5 mV at ff_cold.

The driver bench, however, got slower. The edge went from 17.6 to 19.9 ps at tt,
and without the off devices from 17.3 to 19.7 ps at ff_cold. At ss_hot and
ss_cold the bench, still with ideal control sources, stopped with "Timestep too
small". Other sizes at tt were no better:

============================= ========== ============ ============
dummy per leg (replica)       edge at tt headroom     skew at tt
============================= ========== ============ ============
none (32 fins)                17.6 ps    129 mV       2.9 ps
32 fins (32 fins)             20.6 ps    115 mV       not run
64 fins (32 fins)             19.5 ps    121 mV       not run
128 fins (32 fins)            19.9 ps    129 mV       0.4 ps
256 fins (64 fins)            21.5 ps    137 mV       0.4 ps
============================= ========== ============ ============

The driver's rows must not get worse, so the dummy was not kept.

Cause
-----

Any series element that delays the driver's gate by the replica's lag also slows
the pad's edge, because the pre-driver's 150 ohm and the 3072-fin follower gates
already set the edge. A larger switch lowers its resistance but adds channel
capacitance on the pre-driver output, so the edge grows again. The dummy also
matches only the switch. With the gate path matched, the replica still led the
pad by 2.9 ps at ss_cold and 3.1 ps at ff_cold in the replica bench, because the
quarter-scale output stage itself runs faster than the driver when cold (see
Replica gate skew).

Fix
---

None in the driver. The replica's own pad capacitor was trimmed instead (see
Replica gate skew). A delay of the same size in the summing amplifier's pad
branch would equalise the two paths without touching the driver. A 750 + 750 ohm
split with 6 fF at the middle was predicted at 16.7 mV by the same sweep at tt,
but it was not carried further, because it changes the summing amplifier.
