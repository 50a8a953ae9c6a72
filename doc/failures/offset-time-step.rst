Offset bench time step
======================

What failed
-----------

To keep the bench near 300 CPU seconds a corner, its seed deck first ran with a time step limit of 4 ps, half the cost of 2 ps. A check against 2 ps on seed 1 at tt agreed within 0.01 mV, but larger codes did not. At 4 ps, slicer b of seed 3 at tt never reversed, ran to code -31 and timed out with 27.6 mV left. At ss_hot, seeds 3, 4 and 6 ran to a rail, and ff_cold stopped on a too small time step at a clock inverter in 5 of 20 seeds.

Cause
-----

With trim capacitors switched in, the slicer's decision near its threshold depends on the regeneration within a few picoseconds, and a coarse step moves it. With 2 ps the same seed 3 trims to codes -9 and -10 at tt. Holding slicer b of seed 3 at code -11 (``--seed 3 --hold -9 -11``, its deck rerun with each limit), its rising threshold is +1.67 mV at 3 ps and +0.31 mV at both 2 ps and 1 ps, with every other threshold of the run within 0.01 mV.

These runs used the slicer's present sizes (five-fin drain resets, a ten-fin tail).

Fix
---

The seed deck runs with the 2 ps limit of the project's other decks. A seed that still stops on a too small time step is run once more at 1 ps. The bench costs about 600 CPU seconds a corner instead of 300.
