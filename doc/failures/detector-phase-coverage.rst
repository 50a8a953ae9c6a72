Detector misses the far clock between its phases
================================================

What failed
-----------

With the threshold at the zero plus 13 trim steps, the detector bench at tt
missed two of the sixteen far clock phases (9/16 and 14/16 of a UI): no
detector phase passed at either, so the sequencer's scan would never count a
clock there. The run was ``python3 -m aucbidi.detector_bench``'s flow at tt on
the nominal circuit, with the detector still clocked at 8 GHz (see the note on
the fast detector clock). Its static threshold at code +13 was 45.5 mV at the
slicer input, and the slicer input at the best detector phase of the two missed
far phases was about 52 and 58 mV at the clock crossing.

Cause
-----

Four sampling phases a quarter of a clock period apart leave the nearest one up
to 45 degrees from the far clock's peak, where it sees 0.71 of the amplitude.
The own clock's residual echo adds to the far clock as a second 8 GHz phasor,
so at the worst relative phase the sample falls to about 0.71 times the far
amplitude less the echo. A short run of the clock lane with the far clock, the
far end silent and the far pad open, each once (1.6 ns, tt), gave a far clock
of 73 mV peak at the slicer input, an own echo of 21 mV peak at the reset
replica code 16, and 55 mV peak with the far pad open. The worst far sample over
four phases was about 40 mV, under a threshold of 45 mV, while the echo with
the far pad open reached 38 to 54 mV at the best of the four phases.

At ss_hot the summing copy's gain of 0.75 brings the far clock to 54 mV peak
and the echo at code 16 to 25 mV, so the worst far sample (about 25 mV) falls
to the echo's own level and no threshold separates the two.

Fix
---

Not fixed. A threshold alone cannot hold both cases with four phases. What
would: more sampling phases in the logic's scan (eight phases give 0.92 of the
amplitude), a detector that sees the clock's envelope at any phase, a balanced
clock lane replica code before the first clock detect instead of the reset
code 16, or muting the own clock while a phase is scanned. The far pad open
case (a far end without power) is rejected by the role confirm, which mutes the
own clock, and not by the threshold.
