Summing amplifier tail mirror
=============================

What failed
-----------

The tail (360 fins) mirrors the 16-fin reference diode at a ratio of 22.5, but
the measured ratio was 19.7 at tt, 18.0 at ss_hot, 19.5 at ss_cold and 20.3 at
ff_cold, because the tail sits at 110 to 150 mV of drain voltage while the
diode sits at its own gate voltage (about 0.32 V). A stacked copy was tried: a
replica of one pair device (8 fins, gate on the summing nodes' common mode
through two 20 kohm resistors) on top of a replica of the tail, with the
composite's top node driving the tail gate. It held the ratio at 20.4 / 21.2 /
20.0 / 19.6, but the net gain became 0.91 / 0.73 / 0.91 / 1.02 and the output
common mode 441 / 354 / 468 / 513 mV.

Cause
-----

At ss_hot the extra tail current drops across the 440 ohm loads and leaves the
pair with too little drain voltage, so gm rises little and the output common
mode falls to 354 mV. The pair gain is (gm/Id) times the load drop, and with the
output common mode held above 0.40 V at 0.665 V the drop is at most about
0.26 V. The mirror error is real, but the ss_hot gain is bounded by the load
headroom, not by the tail current.

Fix
---

None kept. The stacked reference is worth keeping once the load drop no longer
sets the gain (a common-mode loop with current sources beside the loads).

Runs
----

Reduced copy of the ``sum_amp`` bench as in the start-up leak note, with 0 V
sources in the tail and reference drains to read the ratio, run folder
``build/frontend/work``.
