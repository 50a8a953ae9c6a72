Slicer memory at the slow corners
=================================

What failed
-----------

At ss_hot and ss_cold the offset bench stops with an error, and among the seeds it can measure the worst offset after trim is 53.9 mV at ss_hot and 17.1 mV at ss_cold. The trimmed slicers keep their last decision over a wide band of input, so their thresholds on a rising and a falling ramp differ by far more than the trim step, and the bench takes the one further from zero:

.. list-table::
   :header-rows: 1

   * - Corner, seed, slicer
     - Trim code
     - Rising threshold (mV)
     - Falling threshold (mV)
   * - ss_hot, seed 20, a
     - -13
     - +7.15
     - -53.86
   * - ss_hot, seed 10, b
     - -13
     - +4.99
     - -22.47
   * - ss_hot, seed 15, a
     - -5
     - +0.44
     - -12.86
   * - ss_cold, seed 15, a
     - -4
     - +0.58
     - -17.07
   * - ss_cold, seed 6, b
     - +16
     - +11.41
     - -0.31

Where the memory is worse, the loop never reverses. At both slow corners slicer a of seeds 3 and 4 and slicer b of seed 3 decide zero at every negative code and run to code -31, 46 steps, and once they have decided a one there they keep deciding one down to -143 mV at the pad, the low end of the widest ramp. At ss_hot slicer b of seed 6 runs to +31 the same way and finds no rising threshold within ±144 mV at the pad. These seeds give no threshold, so the bench exits with an error at both slow corners, after 17 seeds at ss_hot and 18 at ss_cold gave results. At tt and ff_cold the two thresholds of every slicer agree within 4.8 mV and 0.9 mV.

Thresholds are at the slicer input, from ``signoff sim signoff/aucbidi.toml offset`` at each corner on the schematic netlists.

Cause
-----

The same memory occurs without mismatch: with every ``delvtrand`` at zero (``--seed 0 --hold -8 16`` at ss_hot), the slicer at code +16 has a rising threshold of +66.5 mV and a falling one of +22.3 mV, 44.2 mV apart, and at code -8 the two are 7.3 mV apart. At ss_cold the nominal slicer at code -7 shows none (``--seed 0 --hold -7 0``: -26.4 and -26.6 mV), so there the mismatch of the seeds brings it out. This is the late regeneration with trim capacitance at the slow corners that holds the slicer's previous decision at full code: a decision that has not reached the output latch before the reset phase leaves the previous one in place. The eight-fin drain reset and sixteen-fin tail that were tried for it took the worst difference to 19.7 mV at ss_hot and 21.4 mV at ss_cold, with one seed still without a threshold at ss_cold, before that change was withdrawn.

Fix
---

None in this release. The slicer must decide within the clock's high phase at every trim code and every mismatch seed at the slow corners, so that its rising and falling thresholds agree within a fraction of the trim step. The offset bench's falling ramp and its check of the loop's decisions against both thresholds show when it does.
