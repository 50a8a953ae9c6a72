Detector slicer clocked at 8 GHz
================================

What failed
-----------

The first phase select clocked the detector slicer directly from the chosen
8 GHz phase. At ss_hot the detector zero then read backwards: with the summing
copy's inputs shorted, trim codes -28 and -21 failed and every code from -14 to
+28 passed, so the sign-sign loop had no crossing to settle on. The staircase
came from the ``zero_coarse`` run of the detector bench at ss_hot (own clock
muted, far clock running, two detector periods a code).

Cause
-----

Near its threshold the StrongARM resolves late, and at ss_hot it left its
output latch a few picoseconds of the 62.5 ps evaluation phase. ``det`` climbed
from 0.08 V to 0.67 V over four decisions after the slicer's outputs had
changed side, so each decision showed the history of the last few rather than
its own input. The zero step works exactly where the input sits at the
threshold, so this is the case that matters.

Fix
---

The chosen phase and its complement drive a ``clock_divider`` in the clock
lane, and the detector slicer runs on its 2 GHz output, whose rising edges
keep the chosen phase. Each decision then has 250 ps to evaluate and set the
latch, as the detector had on ``ck2`` before the phase select. At ss_hot the
zero staircase became monotonic (codes -28 to -1 pass, 0 to +28 fail) and the
loop settled at code 0 after three reversals.
