Echo tap as a delayed copy of the data
======================================

What failed
-----------

The first model of the delayed echo tap added the own data, one round trip late, in the replica's step shape. On the model at tt the tap loop could not separate the tap from the replica code: both moved the mid-run level, so over repeated restarts they drove each other to a rail, and at some far phases both ends timed out in the tap step and never went ready. Where the loop did settle, the worst-phase echo was 31.4 mV with the tap against 30.2 mV without it.

Cause
-----

The far pad's reflection is a pulse about one UI wide (a capacitor differentiates the edge), while a delayed copy of the data adds a step. The step changes the settled level that the replica code balances, and it cannot cancel a pulse.

Fix
---

The tap now follows the own data's transitions: the delayed data less the same data one UI later, a one-UI pulse in the replica's shape. The tap loop probes the two bits after each run's edge and steps on the one that responds. A first cut started the pulse at the measured round trip (41 grid points at tt), which left it half a UI late; a scan of the start on the model gave the least echo at 33 to 38 grid points, so the fit now starts it half a UI before the round trip. The model bench then gives 15.5 to 21.1 mV with the tap against 17.9 to 26.4 mV without it over the four corners.
