Summing amplifier triode lift
=============================

What failed
-----------

The resistor lift (1200 ohm into a shared enable switch) was replaced by one
PMOS per side (8 fins, gate at the enable's low level, in triode) with 100 ohm
in series, so that the lift conductance falls with the hole mobility and the
share of (pad - replica) reaching the pair rises where the pair's gm/Id falls.
With the start-up leak removed and the reference resistor at 1300 ohm the net
gain was 0.97 / 0.89 / 0.95 / 0.98 (tt, ss_hot, ss_cold, ff_cold), a spread of
1.09 against 1.41 before. The linearity error over 450 mVppd rose to 4.2 / 4.1
/ 6.2 / 5.0 mV against 4 mV, and the output common mode spread from 423 to
555 mV. With 4 fins the lift was too weak (gain 1.18 at tt with 440 ohm loads),
and with the loads lowered to 400 ohm the linearity error reached 8.5 mV at
ss_cold.

Cause
-----

The triode lift tracks in the right direction, but it passes more of the input
to the pair at every corner and its conductance moves with the summing node's
voltage, so the pair and the lift both add distortion. The output common mode
still follows the reference current and vdd, which this change does not touch.

Fix
---

None kept. A mobility-tracking element must sit where it carries no signal.

Runs
----

Reduced copy of the ``sum_amp`` bench as in the start-up leak note, run folder
``build/frontend/work``.
