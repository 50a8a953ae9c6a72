Replica code range
==================

What failed
-----------

The first transistor lane picked replica code 31 at ss_cold and ss_hot and
code 0 at ff_cold, so the code range did not reach the slow and fast corners.
The replica block bench balances the pad and the replica at the summing
amplifier's own summing network and prints how far the launch may rise or fall
before code 0 or code 31 is reached. Run on the first replica:

========= ===== ========== ============ ===========
corner    code  launch up  launch down  step
========= ===== ========== ============ ===========
tt        10    6.1 %      10.8 %       0.91 mV
ss_hot    31    20.1 %     -0.6 %       0.60 mV
ss_cold   28    20.3 %     2.1 %        0.63 mV
ff_cold   0     -4.3 %     19.3 %       1.13 mV
========= ===== ========== ============ ===========

A negative margin means that the balance lies outside the range. The whole
range covered 16 to 22 % of the launch, while the corners alone spread the
balance by about 28 %, and the driver's legs are to track a kit resistor, which
moves the launch by -7 % to +8 % on top (design review, U6).

Cause
-----

The coded load scales with the kit's resistors (±15 %) while the line does not,
which moves the replica by about ±7 % against the pad. The driver and the
replica also part over corners, most at ff_cold, where the launch is 373 mVppd.
The PMOS code switches made it worse at the slow corners. An 8-fin switch at
the load's common mode reads 2.29 kohm at tt, 3.59 kohm at ss_hot, 3.02 kohm
at ss_cold and 1.40 kohm at ff_cold, so the switches sized as a tenth of their
leg were in fact 19 % of it at tt and 35 % at ss_hot, and the code reached less
far where it had to reach furthest.

Attempts
--------

Each row is a coded load tried in the replica bench (base, bit 0 leg, bit 0
switch in fins, pad copy), with the code and the launch margins at the corner
that bounds each end.

============================== ================== ===================
load                           ff_cold            ss_hot
============================== ================== ===================
400, 5400, 32 fins, 18 fF      5, up 8.2 %        22, down 9.6 %
400, 4800, 16 fins, 12 fF      5, up 8.2 %        23, down 8.7 %
400, 4500, 24 fins, 15 fF      4, up 8.2 %        20, down 12.7 %
============================== ================== ===================

All three keep ff_cold on the 8 % limit. The lane decides its code on the
summing output of the real amplifier, and short silent runs of the lane deck at
tt (outside signoff) balanced mid-run about two codes above the bench, so the
ss_hot margin of the second row would shrink to about 6 % there. The first row's
switches of up to 512 fins also gave 19.8 mV of worst-phase echo at best in
those runs at tt, against 17.5 mV for the first range with the same pad copy.

Fix
---

The base is now 430 ohm and the bit 0 leg 4480 ohm (bit 4 is 280 ohm), and each
switch is 24 fins times the bit's weight, a sixth of its leg at tt. A higher code
still gives a smaller replica swing. The replica bench gives:

========= ===== ========== ============ ===========
corner    code  launch up  launch down  step
========= ===== ========== ============ ===========
tt        12    23.6 %     22.1 %       2.44 mV
ss_hot    21    42.0 %     11.9 %       1.59 mV
ss_cold   18    43.7 %     16.8 %       1.67 mV
ff_cold   5     10.1 %     29.5 %       3.33 mV
========= ===== ========== ============ ===========

Every corner keeps at least 10 % of the launch to either end, and five or more
codes. The price is a coarser step, since 5 bits now span 40 to 60 % of the
launch. At tt the short lane runs read 22.5, 20.4, 18.3 and 20.2 mV of
worst-phase echo at codes 12 to 15, so one code is worth about 2 mV there.

The mid-run balance and the least worst-phase echo still part by about two codes
at tt (12 in the bench, 14 in the lane runs), as the design review's finding T4
expects. The load's line-shape network was left as it is.

Lane at tt
----------

The transistor lane at tt, with the codes that the logic finds on the model,
ran once on each replica:

=================================== ============== ==============
figure                              first replica  this replica
=================================== ============== ==============
replica code                        10             12
slicer b trim                       0              -7
residual echo, worst phase          30.9 mV        23.9 mV
residual echo at the instants       22.4 mV        17.4 mV
eye height                          113.2 mV       99.9 mV
bit errors                          0              16
=================================== ============== ==============

The first replica's run was made outside signoff with the same script, header and
cells. The far end starts at the model's worst alignment, which differs between
the two runs. All 15 slicer errors (16 at the deserialiser outputs) are slicer
b reading a one for a zero between -48 and -80 mV, at the trim of -7 that the
logic chose on the model. The fitted slicer thresholds move by tens of
millivolts with the preceding bits at large trims, and why the logic's trim moved
from 0 to -7 with the new range was not found. This is open.

At ss_hot the lane took code 21, as the replica bench does, with 17.9 mV of
residual echo at the worst phase (13.4 mV at the instants), an 85.4 mV eye, no
error at this end's slicers and 2 errors at the far end's receiver.
