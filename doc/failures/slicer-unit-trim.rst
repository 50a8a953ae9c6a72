Slicer trim built from unit switches
====================================

What failed
-----------

The trim's carries step far more than one code (see the note on the slicer trim steps at the carries). On the slicer alone at tt, with the code held and the input ramped up and then down, the original trim gives these thresholds at the slicer input:

.. list-table::
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 7
     - 8
     - 15
     - 16
   * - Rising / falling threshold (mV)
     - 10.2 / 10.0
     - 18.8 / 18.5
     - 26.8 / 25.7
     - 34.2 / 33.8
     - 50.5 / 48.7
     - 62.3 / 60.3

The steps at the carries are 8.6, 7.5 and 11.7 mV against 3.3 mV at code 1.

Cause
-----

The switch sizes are not the cause. With both switches of every bit scaled to exactly 1, 2, 4, 8 and 16 fins and everything else kept, the carries from 3 to 4 and from 7 to 8 still step 8.3 and 10.5 mV. These runs point to the capacitors that are switched off. Their plates float behind a 0.15 fF wire and the switch junctions, so they still load the drain, by a share that is large for the small bits and small for the large ones. When the plate wire is scaled with the bit as well, so that every bit is made of identical units, the carry from 3 to 4 shrinks to 3.7 mV, but the slicer keeps its last decision even at tt: at code 3 the rising and falling thresholds are 8.7 and 2.9 mV, and from code 7 up it never returns to zero within the ramp.

Change that was tried
---------------------

Each bit was built from 2\ :sup:`k` identical units, each a one-fin NMOS switch from the drain to a 0.4 fF capacitor with 0.15 fF of wire on its node. A NAND of the bit and the sign (``trim5`` for ``drainp``, ``trim5b`` for ``drainn``) and an inverter drive each side's switches, so a capacitor that is not selected is cut off from its drain instead of floating below it. The code's meaning and the ports were kept.

The carries went away at tt. The steps at 3 to 4, 7 to 8 and 15 to 16 are 1.8, 1.3 and 1.3 mV. The memory became worse, and grew with the code:

.. list-table::
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 7
     - 8
     - 13
     - 15
     - 16
     - 24
   * - Rising / falling threshold at tt (mV)
     - 7.2 / 6.5
     - 9.0 / 8.2
     - 14.9 / 13.8
     - 16.3 / 14.4
     - 25.6 / 22.0
     - 30.6 / 24.2
     - 31.8 / below 25.4
     - 88.7 / below 42.1

Where a falling threshold is given as "below", the slicer kept deciding one down to the low end of its ramp. The slicer bench gave:

.. list-table::
   :header-rows: 1

   * - Figure, before / after
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim step at code +1 (mV)
     - 3.27 / 2.52
     - no figure / 1.85
     - no figure / 1.59
     - 3.00 / 2.49
   * - smaller full-code range (mV)
     - 107 / 134
     - no figure / no figure
     - no figure / no figure
     - 81 / 52
   * - clock to q with 10 mV (ps)
     - 43.5 / 48.7
     - no figure / no figure
     - no figure / no figure
     - 32.2 / 36.9

At ss_hot and ss_cold the unit trim, like the original, never flips at code -31 within its ramp, and its code +31 sits at 233 and 207 mV. The range at ff_cold fell from 81 to 52 mV. The NMOS switch passes the capacitor's charge only once the drain has fallen about a threshold voltage below the supply, which may explain it, but this was not separated.

The offset bench at tt, where the original trim gives 8.76 mV over 20 seeds, gave no figure. Slicer a of seeds 3 and 4 decided zero at every step and ran to code -31 in 46 steps, and once it had decided a one there it kept deciding one down to -142.5 mV at the pad, the low end of the ramp. Slicer a of seed 15 timed out at code -16 with its rising and falling thresholds at +2.23 and -101.88 mV. Of the other 17 seeds, the worst after trim was +8.25 mV (seed 6, slicer a, rising, code +21), and every other slicer ended within 5.3 mV. The largest offset before trim over the 18 seeds measured was 30.2 mV.

The change was worse on memory, on range at ff_cold and on clock to q, so the original schematic was kept unchanged.

Other forms
-----------

Three other unit-built forms were run on the slicer bench at tt. None was judged further.

.. list-table::
   :header-rows: 1

   * - Form
     - Result at tt
   * - PMOS switch from the drain to the capacitor, NAND decode; unit capacitor 0.4, 0.05 fF and none
     - step 11.0, 6.25 and 2.25 mV with ranges of 202, 118 and 55 mV. The response saturates, and between the last two a 3 mV step would leave about 67 mV of range. Clock to q 49.1 ps.
   * - One decoded NMOS switch from the plate to ground, 0.3 and 0.25 fF units, plate wire for each unit
     - 0.3 fF: step 2.96 mV, code +31 at 109 mV, code -31 never flips. 0.25 fF: step 2.46 mV, range 74 mV, clock to q 60.9 ps, rising and falling thresholds 8.7 and 10.2 mV apart at codes 15 and 16.
   * - One decoded NMOS switch from the plate to ground and a second that shorts an unused capacitor to its drain, 0.3 fF unit
     - no decision at code 0: the outputs were 0.62 and 0.37 V 50 ps after the clock edge and ``q`` never rose.

Fix
---

None in this release. No form tried here gave smooth carries without slowing the decision, saturating, or holding the last decision at large codes. A trim that does not load the drains, such as an imbalance of the input pair's currents, was not tried.

Runs
----

Slicer bench (``benches/blocks/slicer.sp``) with ``signoff sim signoff/aucbidi.toml slicer --corner CORNER`` on the schematic netlists, one netlist folder for each form. The held-code thresholds come from a work deck, not kept, that drives one slicer at each code from the kit clock inverter, at a common mode of 0.45 V behind 100 ohm a leg, and ramps its input up over 60 decisions and back down over 60 (0.4 to 1.2 mV a decision); a threshold is the input one clock edge before ``q`` changes. The offset bench ran with ``signoff sim signoff/aucbidi.toml offset --corner tt`` and two concurrent ngspice runs. Its draws come in netlist order, so with the longer trim section slicer b and every trim device of a seed get other draws than before. The offset bench was not run at ss_hot, ss_cold or ff_cold, because the change had already failed at tt and on the slicer bench.
