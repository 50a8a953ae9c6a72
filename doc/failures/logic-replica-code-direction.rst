Replica code direction
======================

What failed
-----------

The first logic on the model at tt never reached ready. Both ends flagged echo and tap time-outs, with every replica code at 31.

Cause
-----

The echo loop assumed that a higher code gives a larger replica swing. In the replica as built a higher code adds conductance across the coded load and lowers the swing: the fitted replica step falls from 0.329 V at code 0 to 0.277 V at code 31.

Fix
---

The direction is a parameter of the logic (`CODE_RAISES_AMPLITUDE`), now 0 to match the replica. The re-centred replica keeps the same direction.
