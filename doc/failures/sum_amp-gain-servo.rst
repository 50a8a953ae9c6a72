Summing amplifier gain servo
============================

What failed
-----------

This cut let two loops set the amplifier instead of a bias reference. The
resistor lift was replaced by PMOS current sources into ``sum_a`` and ``sum_b``,
so that 0.42 to 0.47 of (pad - replica) reaches the pair instead of 0.31. PMOS
current sources were placed beside the load resistors, and a common-mode
amplifier set their gates so that the output common mode, sensed by two
10 kohm resistors, equals 0.70 vdd. The tail gate was driven by a gain loop.
A scaled replica of the pair, its loads, current sources and tail had its gates
at the sensed input common mode plus and minus a small step from a resistor
string (about 28 mV or 55 mV). Two resistor averages of the replica drains and
gates are equal exactly when the replica's output difference is a set multiple
of its input step, and a two-stage error amplifier with a 20 fF Miller
capacitor drove the tail gates from that difference.

Two sizes were run:

* Cut A: pair 96 fins a side, one tail of 336 fins, loads 600 ohm, replica at
  1/12, replica gain set to 2.0.
* Cut B: pair 96 fins a side, the tail split into two halves of 128 fins with
  300 ohm between the pair sources, loads 700 ohm, replica at 1/4 with its own
  sense resistors, replica gain set to 2.15.

The loop holds the gain wherever the pair can deliver it. Cut A gave a net
gain of 0.865 to 1.08 at all eight corners and crossings, against 0.62 to 1.22
for the committed schematic, but neither cut met the other targets.

================================  =====  ======  =======  =======  ==========
Cut A, block bench                tt     ss_hot  ss_cold  ff_cold  Target
================================  =====  ======  =======  =======  ==========
Net gain                          0.964  0.897   0.989    1.040    0.9 to 1.1
Output common mode (mV)           600    532     582      651      400 to 550
Linearity error, 450 mVppd (mV)   18.5   9.4     25.4     26.9     4 or less
Bandwidth into two slicers (GHz)  16.5   14.8    14.3     18.7     12 or more
Supply power (uW)                 560    509     390      678
================================  =====  ======  =======  =======  ==========

================================  =====  ======  =======  =======  ==========
Cut B, block bench                tt     ss_hot  ss_cold  ff_cold  Target
================================  =====  ======  =======  =======  ==========
Net gain                          0.912  0.745   0.964    0.953    0.9 to 1.1
Output common mode (mV)           433    393     449      478      400 to 550
Linearity error, 450 mVppd (mV)   4.7    3.6     7.5      5.0      4 or less
Bandwidth into two slicers (GHz)  21.2   19.6    17.9     24.1     12 or more
Supply power (uW)                 2368   1694    1427     3168
================================  =====  ======  =======  =======  ==========

At the crossings the net gain was 0.92 / 0.87 / 1.08 / 1.02 for cut A and
0.72 / 0.68 / 0.97 / 0.96 for cut B (fast transistors hot at 0.665 V, slow
transistors with fast passives, fast transistors with slow passives, slow
transistors cold at 0.735 V), from the reduced deck described below.

Cause
-----

The gain loop sets gm times the output resistance, and the current follows
from gm/Id at the corner. In cut A the pair of 96 fins reaches that gm at tt
and the cold corners with 0.12 to 0.17 mA a side, at a gm/Id of 23 to 29,
which is weak inversion. The pair's linear range is then far below the 100 mV
it sees, and the loads drop only 0.08 to 0.10 V. The current sources beside
the loads can only add current, so the common-mode loop cannot pull the outputs
down to 0.70 vdd, and they sit at 530 to 660 mV.

Cut B degenerates the pair (gm times half the resistor is about 1.4 at tt), so
the loop asks for about 2.4 times the gm, and at tt and the cold corners the
pair runs at 0.70 to 1.45 mA a side with a gm/Id of 8 to 11. The output common
mode then stays at 433 to 478 mV at tt and the cold corners, and the linearity
error comes down to 4.7 to 7.5 mV (3.3 to 4.2 mV in the reduced deck below, a
difference that was not examined further). At ss_hot the loop runs out of
range. The error amplifier's output stays near its upper limit (0.49 V), the
tail node sits at 75 mV with the tail in triode, and the pair reaches a gain of
1.78 against the 2.15 set in the replica. The load drop at that current also
pulls the output common mode below 0.40 V at ss_hot. The fraction of the input
that reaches the pair falls from 0.453 at ss_cold to 0.418 at ss_hot, because
the lift sources' output resistance falls when hot, and the replica does not
see that. Cut B also takes 2.4 mW at tt against about 1.05 mW today.

Fix
---

None kept, and the committed schematic is unchanged. The gain loop itself
works: it removes the reference's temperature and ``rscale`` error. Two things
remain before it can be used:

* The common-mode loop must correct the load drop in both directions (a sink
  beside the loads as well as a source), because with one loop cut A's loads
  dropped too little at the cold corners and cut B's too much at ss_hot.
* The pair and tail need more than the 0.48 V of input common mode that the
  lift sources leave at 0.665 V and 125 C, where cut B's tail sat at 75 mV.
  The replica should also carry the summing network's shunt, so that the loop
  servos the fraction that reaches the pair as well.

Runs
----

The figures in the tables come from the ``sum_amp`` block bench deck with the
candidate netlist in place of the schematic (ngspice, one thread, run folder
``build/sumamp2/runs``). Sizing was explored, and the crossings were run, on a
reduced copy of that deck that keeps its sources, slicers and wire loads and
replaces the transient by a DC sweep of the pad over 450 mVppd. That copy read
the committed schematic's gain and common mode exactly and its linearity error
within 0.3 mV of the full deck at the four corners. No candidate was drawn in
xschem, and none was run in the lane.
