Port budgets against the ideal clock
====================================

What failed
-----------

The first constraints gave every port a fifth of its clock's period outside the logic, counted from the ideal clock edge. Once the tree was built, the clock tree repair on low-threshold cells started from -207 ps over 56 endpoints, all of them outputs (`reg_read_data`, `trim_a`, `trim_b`), and was still at -120 ps after 480 iterations.

Cause
-----

An output path starts at a register, so it carries the tree's insertion delay, while the output delay still counted from the ideal edge. The tree's latency was taken from the budget of every output and added to that of every input.

Fix
---

The budgets count from each clock's mean arrival at its registers (`at_mean_arrival`). The flow skips its own repair after the tree (`SKIP_CTS_REPAIR_TIMING = 1`), and `flow/post_cts.tcl` reads the constraints again with the tree built, repairs and legalises. That repair started from 8 failing endpoints and ended at +10.5 ps setup and +10.2 ps hold slack.
