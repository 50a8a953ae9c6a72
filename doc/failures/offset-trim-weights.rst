Slicer trim steps at the carries
================================

What failed
-----------

The offset bench left slicer b of seed 10 at 9.35 mV after trim at tt and slicer a of seed 6 at 9.10 mV at ff_cold, over the specification's 8 mV. Seed 10's loop at tt ended at code -3, and seed 6's at ff_cold at +7. At code -4 slicer b of seed 10 sits at -0.11 mV, so a code that meets the limit exists, but the loop cannot end there: it dithers between -3 and -4 and stops at the third reversal on whichever side that lands.

Cause
-----

The trim bits are not binary in effect. With no mismatch (seed 0) the rising thresholds at the slicer input at tt are:

.. list-table::
   :header-rows: 1

   * - Code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Negative codes (mV)
     - -3.3
     - -6.6
     - -9.8
     - -19.4
     - -21.4
     - -24.6
     - -26.5
     - -34.9
   * - Positive codes (mV)
     - +3.1
     - +6.3
     - +9.6
     - +16.6
     - +19.9
     - +21.8
     - +25.0
     - +29.5

The first codes move the threshold by about 3.2 mV each, but bit 2 alone moves it by 16.6 to 19.4 mV against about 13 mV for four steps, and bit 3 alone by 29.5 to 34.9 mV against about 26 mV. The step at the carry from 3 to 4 is 9.7 mV on the negative side and 7.1 mV on the positive side, and from 7 to 8 it is 8.4 and 4.5 mV. A slicer whose offset falls inside such a gap keeps up to the whole step after the sign-sign loop, because the loop ends on either side of its threshold.

The figures come from the offset bench's seed deck with the loop skipped, on the schematic netlists at tt: ``python3 -m aucbidi.offset_bench --seed 0 --hold A B`` for the pairs (±1, ±2), (±3, ±4), (±5, ±6) and (±7, ±8), and ``--seed 10 --hold 2 -4``, each with the header and cells of ``signoff sim signoff/aucbidi.toml offset --corner tt``.

Fix
---

None in this release. The slicer needs trim bits whose effects add up as binary weights, or a trim whose largest step stays well under the 8 mV limit, so that the loop's final code is never more than one small step from the threshold. With the summing amplifier's share and the slicer's memory at the slow corners, a largest step of about 5 mV would leave some room.
