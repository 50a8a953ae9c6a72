* Known source in place of the launch path for the swing measurement
* Set source_high and source_low (differential source level in each run, V) and polarity before including this file.
* The pad takes two thirds of the source and the far pad one third.

.param ui=62.5p
.param run_bits=32
.param first_edge=250p
.param edge=10p
.param end_of_ones={first_edge+run_bits*ui}

* differential source, low, then high for a run, then low again
vsourcep sourcep 0 pwl(0 {0.35+polarity*source_low/2} {first_edge-edge/2} {0.35+polarity*source_low/2}
+ {first_edge+edge/2} {0.35+polarity*source_high/2} {end_of_ones-edge/2} {0.35+polarity*source_high/2}
+ {end_of_ones+edge/2} {0.35+polarity*source_low/2})
vsourcen sourcen 0 pwl(0 {0.35-polarity*source_low/2} {first_edge-edge/2} {0.35-polarity*source_low/2}
+ {first_edge+edge/2} {0.35-polarity*source_high/2} {end_of_ones-edge/2} {0.35-polarity*source_high/2}
+ {end_of_ones+edge/2} {0.35-polarity*source_low/2})

* source resistance, a resistive line and the far end, 50 ohm each
rsourcep sourcep padp 50
rsourcen sourcen padn 50
rlinep padp farp 50
rlinen padn farn 50
rfarp farp far_mid 50
rfarn farn far_mid 50
vfar far_mid 0 0.35

.include ../../../benches/pad/swing_measure.sp
