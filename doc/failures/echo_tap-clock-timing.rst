Echo tap timing over corners
============================

What failed
-----------

With the tap, the transistor lane's residual echo at the worst phase is
19.21 mV at tt and 15.89 mV at ss_hot, but 22.85 mV at ff_cold (25.3 mV without
the tap), over the specification's 20 mV. The logic set tap code -2 there, at
1.91 mV a code.

The tap block bench (``echo_tap.sp``, schematic netlist, ngspice outside
signoff) puts the pulse's half height 2.59 UI after the pre-driver input's edge
at tt, 2.39 UI at ss_hot and 2.71 UI at ff_cold. On the model of each lane run,
with the fitted tap table moved in whole grid points (a sixteenth of a UI) and
the replica code that the logic chose, the least worst-phase echo over the tap
codes is (at tt from the rising edge's table alone, an earlier form of the fit):

========= ============= ========== ========== ========== ==========
corner    replica code  4 earlier  as built   2 later    4 later
========= ============= ========== ========== ========== ==========
tt        12            not run    17.10 mV   17.07 mV   20.25 mV
ss_hot    21            not run    17.80 mV   15.76 mV   15.78 mV
ff_cold   6             19.84 mV   24.93 mV   26.37 mV   not run
========= ============= ========== ========== ========== ==========

Cause
-----

The tap's edges follow ``ck8`` through the current switches alone. The far
pad's reflection follows the data path: the launch copy of ``clock_buffer``, the
final mux, the pre-driver and the driver, all faster at ff_cold and slower at
ss_hot. Against the reflection the tap is about a quarter of a UI late at
ff_cold and an eighth early at ss_hot.

Fix
---

Not built at first. The current switches should take a clock that follows the
data path, for example about one UI of inverter delay behind ``ck8`` with one
latch stage less, so that the pulse moves earlier at ff_cold and later at
ss_hot, as the table above asks.

A delay line of gates on the switch clock was built next and took ff_cold to
20.78 mV, and was not kept (see Echo tap switch clock through a delay line).
