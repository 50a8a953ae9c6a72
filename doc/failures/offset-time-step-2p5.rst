Offset bench at a 2.5 ps time step
==================================

What failed
-----------

To cut the offset bench's CPU time, its seed decks were run with a 2.5 ps time
step limit at tt (bench ``offset`` through ``signoff sim``, two runs at a time).
The run took 98,048 time points over the 20 seeds against 122,239 at 2 ps. Every
trim code and step count stayed the same, but two thresholds moved by 2.6 mV,
more than the 0.3 mV that the bench's thresholds are held to between revisions:

.. list-table::
   :header-rows: 1

   * - Seed, slicer, ramp
     - 2 ps (mV)
     - 2.5 ps (mV)
   * - 1, b, untrimmed
     - -3.447
     - -0.848
   * - 6, b, falling
     - -2.880
     - -5.463

Cause
-----

Both thresholds sit where the slicer keeps its last decision, so a decision
near the threshold hangs on the regeneration within a few picoseconds, as with
the 3 ps and 4 ps limits before (failure note "Offset bench time step"). A
change of one ramp step (about 1 mV at the slicer input) in a single decision
moves the threshold by more.

Fix
---

The seed decks keep the 2 ps limit. The bench was shortened instead where the
clock grid stays the same: the loop starts two clock periods sooner, because
the summing output has settled to 0.01 mV by 0.52 ns, and the first falling
ramp, whose start level the pad already holds, waits two decisions less. Every
code and threshold at tt and at ss_hot then matched the 2 ps run within
0.001 mV, for 4 % fewer time points at tt.
