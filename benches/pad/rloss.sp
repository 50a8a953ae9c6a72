aucbidi pad return loss, driver held high and low

* supplies
vbench vbench 0 {vdd}
vdrive vdd_drv 0 {vdd}
vreplica vdd_rep 0 {vdd}
vsum vdd_sum 0 {vdd}
vreceive vdd_rx 0 {vdd}

* driver state, 1 sends a one (padp above padn)
.param drive_state=1

* data held through kit inverters, as the last mux rank drives the pre-driver
vdata data_source 0 {vdd*(1-drive_state)}
vdatab datab_source 0 {vdd*drive_state}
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

.include rloss_measure.sp
.end
