Summing amplifier reference density
===================================

What failed
-----------

With an ideal test current source on each output that lifted the common mode
towards 0.68 vdd, 40 random choices of pair width (16 to 30 units of 4 fins), reference size and ratio
(2 to 16), tail ratio (45 to 120 units) and reference resistor (800 to
3200 ohm) were run at the four corners. The smallest gain spread was 1.15,
and every choice below 1.20 had a linearity error of 4.9 to 9.5 mV over
450 mVppd. A pair of 240 fins at the reference's current density gave 1.12
with the drains held, but its gm/Id of about 24 at tt puts it in weak
inversion, where the error grows to 8 to 16 mV.

Cause
-----

The reference holds gm at a fixed multiple of 1/R only at the two ends of the
inversion range, and the multiple differs between them (ln K against
2(1 - 1/sqrt K)). Linearity over 450 mVppd needs the pair in moderate
inversion (gm/Id near 12 at tt), where the reference's gm moves with
temperature and process by more than the 10 % the gain allows.

Fix
---

None kept. The gain needs a reference that holds gm times the load constant in
moderate inversion, or a common-mode loop that frees the tail current from the
load drop so that the pair can run stronger.

Runs
----

Reduced copy of the ``sum_amp`` bench as in the start-up leak note, with the
test load on the outputs, run folder ``build/frontend/work``.
