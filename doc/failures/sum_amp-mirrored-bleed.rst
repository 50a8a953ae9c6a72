Summing amplifier mirrored bleed
================================

What failed
-----------

PMOS current sources (24 and 32 fins) were placed from vdd to ``outp`` and
``outn``, gated from the reference's PMOS mirror, so that part of the pair
current bypasses the load resistors and the loads could rise to 520 and 600 ohm
at the same drop. With the stacked tail reference and a 500 kohm start-up leak
the net gain was 0.97 / 0.81 / 0.96 / 1.08 and 1.07 / 0.88 / 1.06 / 1.20 (tt,
ss_hot, ss_cold, ff_cold), the output common mode 393 to 555 mV, and the
linearity error 3.4 to 8.0 mV.

Cause
-----

A bleed that is a fixed multiple of the reference current scales with the
tail, so it lifts every corner's gain alike and leaves the spread at 1.33 to 1.37,
as it was without the bleed. The output common mode still follows the reference current, vdd and
``rscale``. The PMOS sources add their own output conductance and nonlinearity
to the load, which raised the linearity error.

Fix
---

None kept. Current sources beside the loads help only under a common-mode loop
that sets them from the sensed output common mode, which this cut did not
have.

Runs
----

Reduced copy of the ``sum_amp`` bench as in the start-up leak note, run folder
``build/frontend/work``.
