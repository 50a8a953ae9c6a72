Model trims with mismatch on a mismatch-free lane
=================================================

What failed
-----------

The first transistor lane to take its codes from the model made 16 errors at tt, all at slicer b, which read zeros between -48 and -80 mV as ones. The logic had set slicer b's trim to -7 on the model.

Cause
-----

The model draws a fixed-seed offset for every slicer from the specification's mismatch, and the logic trims each slicer against its draw. The transistor lane has no mismatch, so slicer b's trim moved its threshold by about 30 mV with nothing to cancel.

Fix
---

The lane now trains the model with no offset draw (`+no_mismatch`), as its transistors have none. The trims come out at 0 at every corner and the lane makes no slicer error. The model bench keeps the draw for its own runs.
