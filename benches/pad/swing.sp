aucbidi far-end pad swing on long runs, far end silent

.include $ROOT/spice/channel.sp

* Shunt every node with 1 Gohm, because the off mute switches of the replica stall the time step without it
.options method=gear reltol=1e-3 rshunt=1e9

* run pattern: zero from the operating point, then a run of ones and a run of zeros
.param ui=62.5p
.param run_bits=32
.param first_edge=250p
.param edge=10p

* supplies
vbench vbench 0 {vdd}
vdrive vdd_drv 0 {vdd}
vreplica vdd_rep 0 {vdd}
vsum vdd_sum 0 {vdd}
vreceive vdd_rx 0 {vdd}

* data through kit inverters, as the last mux rank drives the pre-driver
vdata data_source 0 pwl(0 {vdd} {first_edge-edge/2} {vdd} {first_edge+edge/2} 0
+ {first_edge+run_bits*ui-edge/2} 0 {first_edge+run_bits*ui+edge/2} {vdd})
vdatab datab_source 0 pwl(0 0 {first_edge-edge/2} 0 {first_edge+edge/2} {vdd}
+ {first_edge+run_bits*ui-edge/2} {vdd} {first_edge+run_bits*ui+edge/2} 0)
xdata 0 vbench data_source txd INVx3_ASAP7_75t_L
xdatab 0 vbench datab_source txdb INVx3_ASAP7_75t_L

* static controls: enabled, unmuted, common-mode code 4, replica code 16
venable en 0 {vdd}
vmute mute 0 0
vreplica_mute rmute 0 0
vcm2 cm2 0 {vdd}
vcm1 cm1 0 0
vcm0 cm0 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* launch, pads, replica and summing amplifier as in the bit-lane
xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv 0 predriver
xdrv gatep gaten en padp padn vdd_drv 0 driver
xpadp padp 0 pad_esd
xpadn padn 0 pad_esd
xrep gatep gaten en rmute code4 code3 code2 code1 code0 repp repn vdd_rep 0 replica
xsum padp padn repp repn en sump sumn vdd_sum 0 sum_amp

* slicers on the summing outputs, one in reset and one latched
xclock_a 0 vbench vbench clock_a INVx2_ASAP7_75t_L
xclock_b 0 vbench 0 clock_b INVx2_ASAP7_75t_L
rtrim 0 trim_low {1k*rscale}
xslicer_a sump sumn clock_a trim_low trim_low trim_low trim_low trim_low trim_low qa qba vdd_rx 0 slicer
xslicer_b sump sumn clock_b trim_low trim_low trim_low trim_low trim_low trim_low qb qbb vdd_rx 0 slicer
xload_qa 0 vdd_rx qa load_qa INVx1_ASAP7_75t_L
xload_qba 0 vdd_rx qba load_qba INVx1_ASAP7_75t_L
xload_qb 0 vdd_rx qb load_qb INVx1_ASAP7_75t_L
xload_qbb 0 vdd_rx qbb load_qbb INVx1_ASAP7_75t_L

* 12 mm line and the silent far end, 50 ohm a leg to its mid level and its pad
xline padp padn farp farn 0 stripline_12mm
cfarp farp 0 {150f*cscale}
cfarn farn 0 {150f*cscale}
rfarp farp far_mid 50
rfarn farn far_mid 50
vfar far_mid 0 0.35

.include swing_measure.sp
.end
