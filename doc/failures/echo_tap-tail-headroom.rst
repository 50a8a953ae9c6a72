Echo tap tail headroom
======================

What failed
-----------

The tap's step did not follow its bias. With the current switches at two fins,
the reference-gate devices at one fin and their gate at mid-supply (two
40 kohm resistors), the tap block bench (``echo_tap.sp``, schematic netlist,
run with ngspice outside signoff) gave at tt:

================ ============ ====================
bias resistor    step a code  note
================ ============ ====================
60 kohm          0.82 mV      switches of one fin
33 kohm          1.02 mV      switches a unit
22 kohm          0.96 mV      reference at 0.49 V
================ ============ ====================

A short transient of the tap alone at code 15, into 440 ohm per side, with the
clock running and both data inputs held, put the positive tail at 36 mV and the
unit sources at 27 mV, so the sources ran in triode. The phase switch in
series dropped 0.31 V.

Cause
-----

The stack from the summing output (0.40 to 0.45 V in the lane) down to the unit
sources holds a data switch, a phase switch and a steering switch. An ASAP7 fin
passes only about 20 uA at these gate drives, so the two-fin switches took most
of the headroom. With both data bits low, the reference-gate devices at 0.35 V
held their source near 0.1 V, which starved the sources at every pair of equal
bits.

Fix
---

The data and phase switches are now four fins and each reference half two fins,
the reference gate sits at 0.525 V (20 and 60 kohm), still 0.2 V under a high
bit, and the bias resistor is 35 kohm. The same bench gives:

========= ============ ================ ======================
corner    step a code  start after txd  code 0 against the line
========= ============ ================ ======================
tt        1.57 mV      2.59 UI          0.55 mV
ss_hot    1.26 mV      2.39 UI          0.42 mV
ff_cold   2.08 mV      2.71 UI          1.38 mV
========= ============ ================ ======================

The start is where the pulse passes half its height after the pre-driver
input's edge. Code 0 against the line is how far code 0 lies from the line
through codes -16 and 15.
