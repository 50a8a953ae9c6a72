Clock buffer spread not shortened by resizing
=============================================

Two dies at different corners see the receiver's ``clock_buffer`` delay less the sender's launch copy delay as a sampling error. At 150 mVppd the buffer delay was 14.1 ps at ss_hot and 2.2 ps at ff_cold with the previous slicer as load, an 11.9 ps spread (14.6 and 2.6 ps with the slicer's stronger tail), and the launch copy spreads only from 5.3 to 10.8 ps because it sees square edges. Without a phase trim, the remedy is a shorter buffer spread, from fewer or faster stages behind the summing copy.

Where the spread comes from
---------------------------

The block bench was rerun at ss_hot and ff_cold, with the previous slicer as load, and the differential zero crossings taken at every internal node (input after the coupling capacitor, first stage, second stage, output). Times are in ps, relative to the previous node, and the input high-pass leads the pad crossing.

.. list-table::
   :header-rows: 1

   * - Node
     - ss_hot
     - ff_cold
     - Spread
   * - Coupling capacitor (lead)
     - -12.3
     - -15.0
     - 2.6
   * - First stage (20 fins, 10 kohm feedback)
     - -1.5
     - -5.6
     - 4.1
   * - Second stage (16 fins, 12 kohm feedback)
     - 18.3
     - 16.9
     - 1.4
   * - Last stage (20 fins, slicer and divider load)
     - 9.8
     - 5.8
     - 4.0
   * - Whole buffer
     - 14.1
     - 2.2
     - 11.9

The second stage contributes the largest delay but the smallest spread. The lead grows at ff_cold, because the first stage's higher gain lowers the Miller resistance seen at the coupling node, and fast passives raise the high-pass corner further. The first and last stages track the transistors' current.

Cuts tried
----------

Each cut replaced the schematic's netlist in the ``clock_buffer`` block bench deck (150 mVppd input, the previous slicer and the divider as load), at ss_hot and ff_cold only.

.. list-table::
   :header-rows: 1

   * - Cut
     - ss_hot (ps)
     - ff_cold (ps)
     - Spread (ps)
     - Power at ss_hot (uW)
   * - As built
     - 14.1
     - 2.2
     - 11.9
     - 245
   * - Last stage 32 fins
     - 14.8
     - 4.1
     - 10.7
     - 268
   * - First stage 28 fins
     - 13.4
     - 2.2
     - 11.2
     - 284
   * - Second stage removed, last stage 32 fins on the first stage
     - 7.0
     - -15.3
     - 22.3
     - 203
   * - Second stage 24 fins with 8 kohm, last stage 32 fins
     - 13.7
     - 3.0
     - 10.7
     - 314
   * - First stage 28, second 24 with 8 kohm, last 32 fins
     - 12.9
     - 2.5
     - 10.4
     - 348

Removing a stage made the spread twice as large, because the stage that goes is the one that barely moves with the corner, and the lead then sets the output edge. Larger devices shorten only their own stage, and each one loads the stage before it. The best cut saves 1.5 ps of the 11.9 ps for 42 % more power.

Status
------

No cut was kept, and ``clock_buffer`` is unchanged. At 150 mVppd every gain stage works in its linear range, so the delay is a sum of phase lags that follow the device current, and the corner spread scales with the delay of the gain stages rather than with their count. A shorter spread needs a buffer whose delay does not come from small-signal gain at 8 GHz, such as a larger received clock or a limiting first stage. Neither was tried.

With the buffer as built, the transistor lane at ss_hot against a far end whose launch and sampling delays are ff_cold's (2.25 ps) made 23 errors at this end's slicers in 280 decisions, against none in the same-corner run (cross-die pairing, ``make cross``).
