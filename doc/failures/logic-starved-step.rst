Calibration step starved of the receive clock
=============================================

What failed
-----------

With the latency search shared by the bit-lanes, case `restart_b_in_slot` of the logic bench stopped on the model's assertion that end A went 1 us without `clk_rx` in step 10 (tap). End B restarted as end A began its slot, replied with its clock for 600 cycles and then muted it. End A's latency step now takes about 170 cycles instead of 65, so its echo step began just before the reply ended. The echo step waited out its 600-cycle time-out and the tap step its 500 cycles, all without a receive word.

Cause
-----

Each calibration step ends on its own time-out only. The echo and tap time-outs add up to 1,100 word cycles, more than the microsecond that the receive path may go without its clock, so a far end that stops its clock early in the echo step could always trip the assertion. The earlier logic passed the case only because its latency step ended sooner.

Fix
---

The sequencer counts the word cycles since the last receive word while it is in the calibration steps. After 256 cycles without one (`STARVE_CYCLES`), the offset, latency, echo or tap step in progress times out with its flag, and so does every following one at once, so the end reaches the end of its slots within about 260 cycles of losing the clock. The 256 cycles are longer than the far end's restart takes to bring its clock back for the reply (about 155 cycles in the case), so a slot that starts while the far end restarts is not cut short. The whole logic bench passes with the change.
