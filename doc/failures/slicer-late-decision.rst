Slicer decision late at full trim
=================================

What failed
-----------

At ss_hot and ss_cold the slicer at trim code -31 held its start decision
(``q`` low) for every input of its ramp, so its bench found no negative
full-code threshold and printed no figures, and the fit found no threshold at
codes -31 and +31 at ss_hot.

Cause
-----

With 31 units of trim on one drain (12.4 fF before ``cscale``) the loaded drain
recharged only to 0.55 to 0.59 V of 0.665 V in the 62 ps reset phase, and in
evaluation the cross-coupled pair began to regenerate about 30 ps after the
clock edge. At -30 mV input and ss_hot the falling output had reached only 0.15
to 0.26 V when the clock fell, so the output latch began to flip (``q`` at
0.21 V) and was reset before it could. The slicer therefore kept whichever
decision it held, which also made the thresholds at large codes depend on the
previous decision.

Attempts that did not work, each at code -31 with -30 to -50 mV of input at
ss_hot and ss_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - Loaded drain before the edge (V)
     - Decision
   * - reset devices 5 to 8 fins
     - 0.61 to 0.63
     - stuck
   * - reset devices 5 to 12 fins
     - 0.64 to 0.65
     - stuck
   * - trim switches three times wider
     - 0.56 to 0.60
     - stuck
   * - unit capacitor 0.4 to 0.25 or 0.3 fF
     - 0.58 to 0.62
     - stuck

A full reset alone does not help, because the decision is still late, and a
smaller trim capacitor leaves the same regeneration time at the slow corners.

Widening the tail
-----------------

The tail device was widened from 10 to 16 fins, so the drains discharge and the
latch regenerates sooner, and the reset devices from 5 to 8 fins, so the loaded
drain is back at the supply before the next edge. The unit capacitor stayed at
0.4 fF. The slicer bench then printed its figures at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim step at code +1 (mV)
     - 3.27
     - 3.51
     - 3.53
     - 3.00
   * - full-code threshold, smaller side (mV)
     - 101
     - 165
     - 187
     - 93
   * - clock to q with 10 mV (ps)
     - 40.9
     - 56.1
     - 50.9
     - 30.2

The clock pin charge rose from 1.26 to 1.92 fF at tt (1.50 to 2.27 fF at ff_cold), which the clock buffer
driving two slicers must carry. The trim is not linear at the slow corners
(3.5 mV for the first step, 5.3 to 6.0 mV a step on average to full code),
which the fit's threshold table records.

Through the summing amplifier at 8 GHz, as the model's fit measures it
(``signoff sim signoff/aucbidi.toml model --corner ss_hot``), the wider slicer
still found no threshold at codes -31 and +31 at ss_hot, and its thresholds at
codes -16 to +16 still depended on the previous decision (code +16: 125.9 mV
after zeros, 23.0 mV after ones, against 134.9 and 0.7 mV with the slicer as
kept). The mean threshold at code +16 rose from 67.8 to 74.4 mV, so the
detector's 13 steps rose by about 4 mV above the far clock's 54 mV peak, and
two model ends no longer reached ready at ss_hot (50 us, every restart
counted). The change was not kept, because it broke a met row.

Fix
---

Not fixed. The slicer bench drives the slicer from ideal-impedance levels at a
higher common mode than the summing amplifier gives at ss_hot (400 mV), where
the decision is late at large codes. The slicer and the summing amplifier's
output common mode must be mended together.

Runs
----

Slicer bench (``benches/blocks/slicer.sp``) on the schematic netlist with the
candidate sizes, ngspice at each corner, run folder ``build/frontend/work``;
the model bench at ss_hot with each slicer, on the schematics.
