muted launch of both ends through the 12 mm line
.include $ROOT/spice/channel.sp

* Run length; the levels are read over the last window
.param stop=3.5n window=0.5n
.param replica_code=16

* Code bits
.func bit4(code) {floor(code/16) - 2*floor(code/32)}
.func bit3(code) {floor(code/8) - 2*floor(code/16)}
.func bit2(code) {floor(code/4) - 2*floor(code/8)}
.func bit1(code) {floor(code/2) - 2*floor(code/4)}
.func bit0(code) {code - 2*floor(code/2)}

* Supplies ramped from zero, because the operating point fails at the cold corners
Vbench vbench 0 pwl(0 0 100p {vdd})
Vdrv vdd_drv 0 pwl(0 0 100p {vdd})
Vrep vdd_rep 0 pwl(0 0 100p {vdd})
Vsum vdd_sum 0 pwl(0 0 100p {vdd})
Vrx vdd_rx 0 pwl(0 0 100p {vdd})

* Both ends hold a zero through kit inverters, as the logic's muted word does
Xdata 0 vbench vbench txd INVx3_ASAP7_75t_L
Xdatab 0 vbench 0 txdb INVx3_ASAP7_75t_L
Xfdata 0 vbench vbench ftxd INVx3_ASAP7_75t_L
Xfdatab 0 vbench 0 ftxdb INVx3_ASAP7_75t_L

* Data and replica muted at both ends
Vmute mute_src 0 0
Xmute 0 vbench mute_src mute INVx1_ASAP7_75t_L
Xrmute 0 vbench mute_src rmute INVx1_ASAP7_75t_L
Xfmute 0 vbench mute_src fmute INVx1_ASAP7_75t_L
Xfrmute 0 vbench mute_src frmute INVx1_ASAP7_75t_L

* Static controls, common-mode code 4
Ven en 0 pwl(0 0 100p {vdd})
Vcm2 cm2 0 pwl(0 0 100p {vdd})
Vcm1 cm1 0 0
Vcm0 cm0 0 0
Vcode4 rc4 0 pwl(0 0 100p {vdd*bit4(replica_code)})
Vcode3 rc3 0 pwl(0 0 100p {vdd*bit3(replica_code)})
Vcode2 rc2 0 pwl(0 0 100p {vdd*bit2(replica_code)})
Vcode1 rc1 0 pwl(0 0 100p {vdd*bit1(replica_code)})
Vcode0 rc0 0 pwl(0 0 100p {vdd*bit0(replica_code)})

* Near end: launch, pads, replica and summing amplifier as in the bit-lane
Xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv 0 predriver
Xdrv gatep gaten en padp padn vdd_drv 0 driver
Xpadp padp 0 pad_esd
Xpadn padn 0 pad_esd
Xrep gatep gaten en rmute rc4 rc3 rc2 rc1 rc0 repp repn vdd_rep 0 replica
Xsum padp padn repp repn en sump sumn vdd_sum 0 sum_amp

* Slicer loads as in the launch run
Xclka 0 vbench vbench clka INVx2_ASAP7_75t_L
Xclkb 0 vbench 0 clkb INVx2_ASAP7_75t_L
Rtrim 0 trim_low {1k*rscale}
Xsla sump sumn clka trim_low trim_low trim_low trim_low trim_low trim_low qa qab vdd_rx 0 slicer
Xslb sump sumn clkb trim_low trim_low trim_low trim_low trim_low trim_low qb qbb vdd_rx 0 slicer
Xloadqa 0 vdd_rx qa loadqa INVx1_ASAP7_75t_L
Xloadqab 0 vdd_rx qab loadqab INVx1_ASAP7_75t_L
Xloadqb 0 vdd_rx qb loadqb INVx1_ASAP7_75t_L
Xloadqbb 0 vdd_rx qbb loadqbb INVx1_ASAP7_75t_L

* Line
Xline padp padn farp farn 0 stripline_12mm

* Far end: a copy of the near end's launch, pads, replica and summing inputs, muted as in the link
Xfpre ftxd ftxdb cm2 cm1 cm0 en fmute fgatep fgaten vdd_drv 0 predriver
Xfdrv fgatep fgaten en farp farn vdd_drv 0 driver
Xfpadp farp 0 pad_esd
Xfpadn farn 0 pad_esd
Xfrep fgatep fgaten en frmute rc4 rc3 rc2 rc1 rc0 frepp frepn vdd_rep 0 replica
Xfsum farp farn frepp frepn en fsump fsumn vdd_sum 0 sum_amp

.options method=gear reltol=1e-3 rshunt=1e9
.include $ROOT/benches/blocks/mute_measure.sp
.end
