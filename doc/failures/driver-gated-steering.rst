Driver gated steering
=====================

Design
------

The driver keeps its cross-coupled sources, cut from 640 to 320 fins, and adds
a steered current with a constant-gm bias. A PMOS constant-gm reference (a
32-fin diode, a 128-fin device over 900 ohm and an NMOS mirror, as in the
summing amplifier) biases a 1408-fin source (`steer`). Two 384-fin switches
feed that current to the leg that is high: the switch into `xp` takes its gate
from `inn` and the switch into `xn` from `inp`, so the pre-driver steers it and
the switches add no positive feedback. The bias is switched off with `en`. The
driver's ports are unchanged and no cell is added.

The replica is changed the same way at a quarter of the scale, with its own
reference (8-fin diode, 3600 ohm) and its switches on `gn` and `gp`. Its two
gate pass switches were doubled to 64 fins, because the steering switches load
the replica's gates behind them and the replica lagged the pad by 2.2 to
4.1 ps with the 32-fin switches.

Results
-------

Figures from the schematic, benches `driver`, `swing`, `rloss` and `replica`
run with `signoff sim` at each corner. The first cut's `driver` and `replica`
figures come from the same benches on the netlists before the change. Its
swing and return-loss figures are those of the release before the change and
were not run again here.

========================== ============= ============= ============= =============
figure                     tt            ss_hot        ss_cold       ff_cold
========================== ============= ============= ============= =============
legs, high / low (ohm)     38.0 / 38.0   43.1 / 43.6   59.4 / 46.2   33.0 / 34.0
first cut (ohm)            52.7 / 51.4   59.0 / 58.3   412 / 62.4    44.7 / 47.7
launch (mVppd)             285.5         218.0         223.1         353.6
edge (ps)                  18.7          20.9          21.4          16.6
first cut (ps)             17.6          18.5          24.1          17.3
far pad swing (mVppd)      270.8         207.9         212.9         333.3
first cut (mVppd)          286.7         218.7         191.9         351.8
return loss (dB)           -15.06        -14.32        -12.01        -13.62
first cut (dB)             -12.79        -10.07        -4.34         -15.38
driver power (uW)          4702          4382          2613          5607
first cut (uW)             3713          3075          1704          5055
replica power (uW)         907           936           455           974
first cut (uW)             645           629           222           760
========================== ============= ============= ============= =============

The far-end swing meets 200 mVppd and the return loss meets -10 dB at every
corner. The legs do not hold 50 ohm ±15 %: they read 38 ohm at tt and 33 to
34 ohm at ff_cold, under 42.5 ohm, and the high leg reads 59.4 ohm at ss_cold,
over 57.5 ohm. They hold it at ss_hot only.

========================== ============= ============= ============= =============
replica bench              tt            ss_hot        ss_cold       ff_cold
========================== ============= ============= ============= =============
best code                  12            20            17            7
first cut                  12            21            18            5
echo at best code (mV)     11.5          8.3           9.5           10.7
first cut (mV)             12.9          9.7           9.2           15.9
echo over every phase (mV) 13.3          12.2          9.5           12.6
first cut (mV)             17.1          21.4          10.2          23.7
pad-to-replica skew (ps)   1.09          1.57          0.20          0.77
first cut (ps)             0.68          2.49          -1.00         -0.93
========================== ============= ============= ============= =============

At the two crossings that move only the supply and temperature (`--at`), the
legs read 52.1 / 46.1 ohm at ss_cold with 0.735 V and 29.6 / 31.7 ohm at ff
with 125 C and 0.665 V. The far swing was 275.5 and 265.2 mVppd and the return
loss -12.85 and -12.17 dB there.

The transistor lane (bench `lane`, `signoff sim` at ss_cold and tt, one fit
worker each) gave the figures below. The first cut's figures are those of the
release before the change, not run again here. Each run compared 264 bits
each way, so the error counts prove no error rate.

================================== ============= ============= ============= =============
figure                             ss_cold       first cut     tt            first cut
================================== ============= ============= ============= =============
bit errors, both directions        2             43            0             0
errors at this end's slicers       0             0             0             0
eye height (mV)                    105.9         154.2         85.1          102.1
eye width (UI)                     0.775         0.812         0.749         0.722
residual echo, worst phase (mV)    35.7          11.4          12.3          17.4
residual echo at the instants (mV) 33.9          7.0           10.7          14.8
energy per bit (pJ)                0.354         0.292         0.608         0.528
model against transistor eye (%)  21.6          18.9          24.6          23.2
================================== ============= ============= ============= =============

Both errors at ss_cold are at the far end's ideal receiver. The residual echo at
ss_cold rose to 35.7 mV, against 9.3 mV on the model at the same codes
(replica 17, tap -2), and its cause was not found. One suspect is the bias
start-up: with the supplies ramped in 100 ps, as in the lane deck, the
driver's reference gate settles about 10 mV high at 1 ns and within 1 mV by
2 ns (driver bench at ss_cold with a ramped supply), while the lane waits 1 ns
before its silent window.

Energy
------

At tt the driver bench's supply power rose by 989 uW and the replica's by
261 uW. With an eighth of the clock lane's driver and replica this predicts
about 1.41 mW more for the end, 0.088 pJ a bit at 16 Gb/s. The tt lane
measured 0.608 pJ a bit against 0.528 pJ, 0.080 pJ more, within the 1.0 pJ
limit.

Cause of the remaining spread
-----------------------------

The follower's current is not the bias current. The high leg's follower
carries the steered and cross-coupled currents less the line current, and the
low leg's carries the line current plus what the off switch passes. The line
current is set by the pre-driver swing and the far end's common mode (1 to
2 mA a leg), as large as the 1 mA or so that gives the 3072-fin follower
30 ohm, so a bias that holds gm against a resistor does not hold the
follower's gm.

The constant-gm current also moves the wrong way for this stage. Sensed in a
scratch copy of the driver deck, the reference carried 84 uA at tt, 102 uA at
ss_hot, 55 uA at ss_cold and 78 uA at ff_cold, so the steered current is
smallest at ss_cold (2.08 mA against 3.22 mA at tt), where the cross-coupled
sources starve too. At ff_cold the cross-coupled sources are strong and both
currents add. Every current referred to a kit resistor is low at ss_cold,
because the resistor reads 15 % high there and the device is cold. A Vgs over
R reference added to the tail gave about 0.75 times its tt current at ss_cold
and 1.26 times at ff_cold (estimated from the tail currents with and without
it), so it did not help.

Other arrangements
------------------

These were run on the driver bench alone and not kept. The first three used
scratch copies of the bench deck, the last the bench itself.

* Steered current only, with no cross-coupled sources, 1536-fin followers and
  512-fin switches (constant-gm source of 1408 fins). About a third of the
  steered current leaks through the off switch into the low leg, because that
  switch sees the follower's gate-source voltage plus the on switch's drop.
  Legs 77.4 / 53.3 ohm at ss_cold and 55.9 / 40.7 ohm at ff_cold, launch
  178.8 mVppd at ss_hot and 193.1 mVppd at ss_cold, which would miss the far
  swing. With an ideal tail current held at 3.1 to 3.3 mA at every corner the
  legs stayed within 39.8 to 55.4 ohm, but the launch was still 175 mVppd at
  ss_hot.
* A tail per leg with a dump switch to `vss`, so the off switch feeds no leg,
  with 64-fin fixed sources from the constant-gm reference. With ideal tail
  currents of 2.6 to 2.8 mA the legs read 44.9 to 58.0 ohm over the corners,
  but the launch was 192 mVppd at ss_hot. With the constant-gm and Vgs over R tail
  the high leg read 67.5 ohm at ss_cold and the launch 205 mVppd. The dump
  switches slow the edge to 21 to 27 ps.
* The kept arrangement with 512-fin cross-coupled sources and a 640-fin
  steered source. Legs 42.9 / 42.5 ohm at tt, 92.6 / 51.7 ohm at ss_cold and
  36.9 / 38.5 ohm at ff_cold, return loss -8.91 dB at ss_cold.

Fix
---

None holds the legs within 50 ohm ±15 % yet, and the lane still misses at
ss_cold (2 errors, 35.7 mV of residual echo). The leg needs a current that is
largest at ss_cold and smallest at ff_cold for the cross-coupled stage, or a
bias that sets the follower's own current (for example from a replica leg that
carries the line current) rather than the steered current. The kept change is
the best version found for the pad rows.

Residual echo at ss_cold
------------------------

The 35.7 mV of residual echo at ss_cold came from the bias start-up. The lane's
silent window began 1 ns after the supplies, and the slicer input held 35.7 mV
in the first nanosecond of it and 7 to 9 mV after 3 ns. With the lane deck
settling for 3 ns the clean-clone run of 9a6e373 gives 8.9 mV at ss_cold,
12.3 mV at tt, 8.0 mV at ss_hot and 18.6 mV at ff_cold, all within 20 mV. The
sequencer's own bias settle is 64 word cycles.

