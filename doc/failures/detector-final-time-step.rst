Detector run stopped on its last time step
==========================================

What failed
-----------

The open-pad run of bench ``detector`` (``tail_open``) was tried with a 2 ps
time step limit at tt, to halve its cost. ngspice wrote every point up to the
stop time of 6.83 ns and then stopped with "Timestep too small; time =
6.83e-09, timestep = 2.5e-24", naming the branch of the load slicers' input
source. The bench counts that as a fault and runs the deck again at 1 ps.

Cause
-----

The run stepped at its 2 ps limit until the end, and its stop time was a
whole number of steps. The sum of the steps fell short of the stop time by a
rounding remainder, so the last step asked for was 2.5e-24 s. Earlier notes
of the bench put the open-pad run's failures at 2 ps "near its end" at three
corners, which fits the same cause.

Fix
---

Every detector run now stops half a step past the step grid, so the last
step is at least half a step long. The open-pad run still uses 1 ps, because
at 2 ps its waveforms differed from the 1 ps run by up to 0.78 mV and the
muted leak's largest sample read 10.70 mV instead of 11.00 mV at tt, more than
the 0.3 mV that the bench's margins are held to between revisions.
