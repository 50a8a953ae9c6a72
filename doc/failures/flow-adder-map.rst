Flow counters through the platform's adder map
==============================================

What failed
-----------

The first synthesis of the logic in the stock flow, with the asap7 platform's defaults, left a worst setup slack of -1104 ps at the slow corner before placement. The path ran from `receive_gearbox.rx_word` through a PRBS7 checker's error count into its 32-bit `errors` counter, 2.09 ns against a 1 ns word clock.

Cause
-----

The platform's adder map (`ADDER_MAP_FILE`) makes the flow extract half and full adders from the mapped logic, so the counter's carry ripples through a chain of `HAxp5` cells, about 40 ps a bit at the slow corner. The 28-bit `words` counters and the sequencer's timers are built the same way.

Fix
---

`flow/config.mk` sets `ADDER_MAP_FILE` empty, so the adders keep the flow's Kogge-Stone carry map. The same path then read -194 ps on unsized cells, and repair closes what is left (see `flow-slow-corner-vt.rst`).
