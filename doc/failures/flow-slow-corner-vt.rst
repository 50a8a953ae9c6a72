Logic too slow on regular-threshold cells at the slow corner
============================================================

What failed
-----------

With the adders fixed (`flow-adder-map.rst`), the placed logic on the platform's default regular-threshold cells still missed setup at the slow corner with the 5 % derate: -327 ps worst and 1,392 failing endpoints before the clock tree. Clock tree repair stalled at -473 ps on the register read outputs, where the port budgets also lost the tree's delay (`flow-port-budgets.rst`). The worst path ran from the sequencer's state through `candidate` into every lane's latency correlation (`best_score`, `best_candidate`). Many others missed by 50 to 320 ps: the offset counts `count_a` and `count_b`, the PRBS `errors` counters, the sequencer's timers and the register read port.

Cause
-----

The sequencer formed `candidate` as the cadence minus a window end that is decoded from the state, so about 560 ps of the path lay ahead of the correlation's compare, popcount and best-score compare. Beyond that one path, the logic's depth at 1 GHz needs faster cells than the regular-threshold ones at the slow corner (0.63 V).

Fix
---

`candidate` is now a register in `rtl/sequencer.sv` that counts beside the cadence. It always equals the cadence minus the end of the latency window (`LATENCY_SETTLE + LATENCY_WINDOW`), which is the old value in LATENCY, the only state in which a lane reads it. The logic bench passes all 47 cases with it. The flow uses the kit's low-threshold cells (`ASAP7_USE_VT = LVT`), as the analog blocks use the low-threshold devices. The synthesised netlist then reads +61 ps worst on the word clock before placement.
