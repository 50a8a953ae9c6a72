* Known legs in place of the driver for the return-loss measurement
* Set r_one and r_zero (ohm a leg with the driver high and low), c_leg, l_leg and polarity before including this file.

* leg sources, 100 mV off the mid level in the driver's direction
vlegp legp 0 {0.35+0.1*polarity*(2*drive_state-1)}
vlegn legn 0 {0.35-0.1*polarity*(2*drive_state-1)}

* legs: resistor to its source, inductor to its source, capacitor to ground
rlegp legp padp {drive_state*r_one+(1-drive_state)*r_zero}
rlegn legn padn {drive_state*r_one+(1-drive_state)*r_zero}
llegp legp padp {l_leg}
llegn legn padn {l_leg}
clegp padp 0 {c_leg}
clegn padn 0 {c_leg}

.include ../../../benches/pad/rloss_measure.sp
