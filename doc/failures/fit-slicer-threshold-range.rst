Slicer thresholds at the ends of the trim range
===============================================

What failed
-----------

The fit stopped at ss_hot, because the slicer found no threshold within a pad ramp of 300 mV at trim code +31, nor after a run of ones at code -31. The model bench printed no figures there.

Cause
-----

At ss_hot the slicer's full-code trims leave it unable to flip one way, as its own bench shows at the slow corners (no negative full-code threshold). The threshold also depends on the previous decision at large trims.

Fix
---

The fit keeps the codes that have a threshold each way and fails only when a code the loops need (-16, 0 or +16) has none. At ss_hot the model's trim table then ends at codes -16 and +16. The slicer itself is still open.
