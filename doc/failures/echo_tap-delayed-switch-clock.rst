Echo tap switch clock through a delay line
==========================================

What failed
-----------

The transistor lane's residual echo at the worst phase was 23.6 mV at ff_cold,
over the specification's 20 mV, because the tap's pulse followed ``ck8``
through the current switches alone while the far pad's reflection follows the
launch path (see Echo tap timing over corners).

Change
------

The current switches and the two latch clock inverters now take ``ck8``
through a delay line inside ``echo_tap``, one line for each phase. Each line
has a stacked stage clocked like the final mux's select devices, six 2:1
inverters and a 4:2 driver. From ``ckb`` the line lands on the edge of ``ck``
at tt, so the latches and switches keep their phases and the pulse keeps its
place at tt. Because the line is built of the same gates as the mux path, its
delay shrinks at ff_cold and grows at the slow corners, and the pulse moves
with it. The ports are unchanged, and the cell has 128 devices against 92.

A first cut with ten inverters put the pulse 0.30 UI late at tt (2.89 UI),
because the junction areas of the netlist make each inverter about 5.7 ps
rather than the 4.3 ps of a quick deck without them. Six inverters were kept.

Figures
-------

The tap bench (``echo_tap.sp``, schematic netlist, ``signoff sim`` outside a
sign-off run) gives, before and after the change. The old cell at ss_cold was
run for this note, the other old figures are those of Echo tap tail headroom
and of the release's tt block run. Each cell gives the old figure, then the new
one.

======= ========== ========== ========== ============== ============= ==========
corner  start (UI) width (UI) step (mV)  linearity (mV) code 0 (mV)   power (uW)
======= ========== ========== ========== ============== ============= ==========
tt      2.59, 2.53 0.96, 0.92 1.57, 1.58 0.55, 0.71     0.69, 0.91    28, 80
ss_hot  2.39, 2.71 0.94, 0.91 1.26, 1.21 0.42, 0.78     not run, 0.25 21, 71
ss_cold 2.51, 2.68 0.96, 0.87 1.55, 1.56 0.67, 0.61     0.22, 0.30    22, 69
ff_cold 2.71, 2.39 0.96, 0.93 2.08, 2.01 1.38, 0.94     not run, 2.09 33, 93
======= ========== ========== ========== ============== ============= ==========

The start is the pulse's half height after the pre-driver input's edge, and
code 0 is its distance from a copy with the tap off. Against the old cell the
pulse moves 4 ps earlier at tt, 20 ps later at ss_hot, 11 ps later at ss_cold
and 20 ps earlier at ff_cold. A short deck of the mux tree, pre-driver and
driver into 50 ohm (ngspice outside signoff) puts the pad's edge 17.5 ps after
the pre-driver input at tt, 19.0 ps at ss_hot, 22.0 ps at ss_cold and 16.7 ps
at ff_cold, and the fit measures the far pad's round trip as 41 grid points at
tt and ff_cold and 42 at ss_hot (ss_cold was not fitted here, and 41 points
are assumed for it). The reflection therefore sits within 6 ps against the
pre-driver input at every corner. The new pulse leads it by 20 ps at tt, 14 ps
at ss_hot, 15 ps at ss_cold and 28 ps at ff_cold, against 16, 34, 25 and 8 ps
with the old cell. The line overshoots the reflection's spread, so the spread
of the lead over corners only falls from 26 ps to 14 ps, with its sign
reversed.

The transistor lane (bench ``lane``, ``signoff sim`` at one corner, fit on two
workers), with the codes that the logic found on the model of each run:

=============================== ======== ======== ============ ============
figure                          tt, old  tt, new  ff_cold, old ff_cold, new
=============================== ======== ======== ============ ============
residual echo, worst phase (mV) 17.4     17.27    23.6         20.78
residual echo at instants (mV)  14.8     14.56    11.7         19.22
eye height (mV)                 102.1    101.5    120.4        107.7
bit errors                      0        0        0            0
replica code, tap code          12, -4   12, -4   6, -2        6, -2
energy per bit (pJ)             0.528    0.532    0.682        0.687
model against transistor (%)    23.2     23.8     6.4          24.5
=============================== ======== ======== ============ ============

The old columns are the release's lane runs. At tt the model chose the same
codes, alignment and phase as the release's run, so every row compares. At
ff_cold the model's worst eye over alignment and phase rose from 128.1 mV to
134.0 mV with the new tap table, the far end started from the new worst case,
and the slicers sampled 0.127 UI after the eye centre against 0.073 UI before
it in the release's run. There only the residual echo, taken with the far end
silent at the same codes, compares directly.

Result
------

The change moves the residual echo at ff_cold from 23.6 mV to 20.78 mV, which
still misses the 20 mV limit, and leaves tt where it was (17.27 mV against
17.4 mV). At ss_hot it rises from 15.6 mV to 16.72 mV (tap code -1 against
-2), still within the limit, with the eye at 83.5 mV against 84.0 mV, no
errors, 0.442 pJ a bit and the model 21.0 % off (20.6 % before). The lane was
not run at ss_cold. At ff_cold the model's eye now
differs from the transistor eye by 24.5 % (6.4 % before), over the 20 % row,
with the larger sampling offset of that run. The cell draws about 50 uW more
at every corner, 0.004 pJ a bit at tt. The new cell was not kept. It misses
the row it was built for, it takes the model agreement at ff_cold over its
limit, and the driver's steered current, built at the same time, lowers the
replica's echo at ff_cold from 23.7 to 12.6 mV on the replica bench, so the
release keeps the old cell and judges the residual echo with the new driver.

The line's delay follows the gates more strongly than the launch path does, so
the pulse now leads the reflection most at ff_cold and least at ss_hot. A line
with about half of its delay in gates, for example a copy of the receive clock
buffer behind the attenuator as the launch copy uses, would track the
reflection more closely, but it needs the attenuated clock as a port of the
cell and was not built.
