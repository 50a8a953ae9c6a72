Fine threshold window at the extreme trim codes
===============================================

What failed
-----------

The threshold deck was cut to one run of seven units a pass, with ramps of
2 ns. The fine ramp spanned 16 mV either side of the coarse threshold at
1 mV a decision. At tt the threshold after a run of zeros at trim code +31
came out 114.0 mV at the slicer input, 4.1 mV above the 109.9 mV of the
earlier deck, and the table's mean at that code moved by 2.1 mV.

Cause
-----

At the extreme codes the slicer keeps its last decision between its two
thresholds, and a fast coarse ramp finds the flip late in the ramp's
direction. The coarse threshold at the pad source was 138.5 mV against a
true 122.2 mV, so the fine ramp started above the threshold, and the slicer
then flipped a few decisions after the ramp's start. In the runs of the
earlier deck at tt and ss_cold the coarse threshold was late by up to
15.6 mV in the ramp's direction, and within 9.4 mV otherwise.

Fix
---

The fine ramp now starts 30 mV before the coarse threshold and ends 10 mV
after it, at about 1 mV a decision, and both ramps last 2.4 ns. A fine
threshold within 2 mV of either end of its ramp, or a ramp of only zeros or
only ones, moves that ramp by 30 mV towards the threshold and runs the fine
deck again, twice at most. A threshold still at an end after that is
reported as missing at its code instead of being kept, so a ramp that
starts past the threshold can no longer give a value silently. At tt no
ramp needed a move.
