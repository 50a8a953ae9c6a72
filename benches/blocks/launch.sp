launch and far-source steps through the 12 mm line
.include $ROOT/spice/channel.sp

* Step times, replica codes and far-source levels
* Muted until unmute, then own data steps up at own_up and back at own_down, up
* and down again at own_up_2 and own_down_2, and at own_up_3 and own_down_3. The
* replica starts at replica_code and takes code_1 to code_5 at switch_1 to
* switch_5. The far source moves from far_cm to far_before at far_shift, steps
* to far_after at far_up and back at far_down.
.param replica_code=16
.param unmute=1.5n
.param own_up=3n
.param own_down=6n
.param own_up_2=40n own_down_2=41n own_up_3=42n own_down_3=43n
.param switch_1=50n switch_2=51n switch_3=52n switch_4=53n switch_5=54n
.param code_1=16 code_2=16 code_3=16 code_4=16 code_5=16
.param far_cm=0.35
.param far_before=0.35
.param far_shift=10p
.param far_after=0.35
.param far_up=20n
.param far_down=21n
.param stop=8.6n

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

* Data steps through kit inverters, as the last mux rank drives the pre-driver
Vdata data_src 0 pwl(0 {vdd} {own_up-5p} {vdd} {own_up+5p} 0 {own_down-5p} 0 {own_down+5p} {vdd}
+ {own_up_2-5p} {vdd} {own_up_2+5p} 0 {own_down_2-5p} 0 {own_down_2+5p} {vdd}
+ {own_up_3-5p} {vdd} {own_up_3+5p} 0 {own_down_3-5p} 0 {own_down_3+5p} {vdd})
Vdatab datab_src 0 pwl(0 0 {own_up-5p} 0 {own_up+5p} {vdd} {own_down-5p} {vdd} {own_down+5p} 0
+ {own_up_2-5p} 0 {own_up_2+5p} {vdd} {own_down_2-5p} {vdd} {own_down_2+5p} 0
+ {own_up_3-5p} 0 {own_up_3+5p} {vdd} {own_down_3-5p} {vdd} {own_down_3+5p} 0)
Xdata 0 vbench data_src txd INVx3_ASAP7_75t_L
Xdatab 0 vbench datab_src txdb INVx3_ASAP7_75t_L

* Mute of driver and replica, released at unmute
Vmute mute_src 0 pwl(0 0 {unmute-10p} 0 {unmute+10p} {vdd})
Xmute 0 vbench mute_src mute INVx1_ASAP7_75t_L
Xrmute 0 vbench mute_src rmute INVx1_ASAP7_75t_L

* Static controls, common-mode code 4
Ven en 0 pwl(0 0 100p {vdd})
Vcm2 cm2 0 pwl(0 0 100p {vdd})
Vcm1 cm1 0 0
Vcm0 cm0 0 0
Vcode4 rc4 0 pwl(0 0 100p {vdd*bit4(replica_code)}
+ {switch_1-10p} {vdd*bit4(replica_code)} {switch_1+10p} {vdd*bit4(code_1)}
+ {switch_2-10p} {vdd*bit4(code_1)} {switch_2+10p} {vdd*bit4(code_2)}
+ {switch_3-10p} {vdd*bit4(code_2)} {switch_3+10p} {vdd*bit4(code_3)}
+ {switch_4-10p} {vdd*bit4(code_3)} {switch_4+10p} {vdd*bit4(code_4)}
+ {switch_5-10p} {vdd*bit4(code_4)} {switch_5+10p} {vdd*bit4(code_5)})
Vcode3 rc3 0 pwl(0 0 100p {vdd*bit3(replica_code)}
+ {switch_1-10p} {vdd*bit3(replica_code)} {switch_1+10p} {vdd*bit3(code_1)}
+ {switch_2-10p} {vdd*bit3(code_1)} {switch_2+10p} {vdd*bit3(code_2)}
+ {switch_3-10p} {vdd*bit3(code_2)} {switch_3+10p} {vdd*bit3(code_3)}
+ {switch_4-10p} {vdd*bit3(code_3)} {switch_4+10p} {vdd*bit3(code_4)}
+ {switch_5-10p} {vdd*bit3(code_4)} {switch_5+10p} {vdd*bit3(code_5)})
Vcode2 rc2 0 pwl(0 0 100p {vdd*bit2(replica_code)}
+ {switch_1-10p} {vdd*bit2(replica_code)} {switch_1+10p} {vdd*bit2(code_1)}
+ {switch_2-10p} {vdd*bit2(code_1)} {switch_2+10p} {vdd*bit2(code_2)}
+ {switch_3-10p} {vdd*bit2(code_2)} {switch_3+10p} {vdd*bit2(code_3)}
+ {switch_4-10p} {vdd*bit2(code_3)} {switch_4+10p} {vdd*bit2(code_4)}
+ {switch_5-10p} {vdd*bit2(code_4)} {switch_5+10p} {vdd*bit2(code_5)})
Vcode1 rc1 0 pwl(0 0 100p {vdd*bit1(replica_code)}
+ {switch_1-10p} {vdd*bit1(replica_code)} {switch_1+10p} {vdd*bit1(code_1)}
+ {switch_2-10p} {vdd*bit1(code_1)} {switch_2+10p} {vdd*bit1(code_2)}
+ {switch_3-10p} {vdd*bit1(code_2)} {switch_3+10p} {vdd*bit1(code_3)}
+ {switch_4-10p} {vdd*bit1(code_3)} {switch_4+10p} {vdd*bit1(code_4)}
+ {switch_5-10p} {vdd*bit1(code_4)} {switch_5+10p} {vdd*bit1(code_5)})
Vcode0 rc0 0 pwl(0 0 100p {vdd*bit0(replica_code)}
+ {switch_1-10p} {vdd*bit0(replica_code)} {switch_1+10p} {vdd*bit0(code_1)}
+ {switch_2-10p} {vdd*bit0(code_1)} {switch_2+10p} {vdd*bit0(code_2)}
+ {switch_3-10p} {vdd*bit0(code_2)} {switch_3+10p} {vdd*bit0(code_3)}
+ {switch_4-10p} {vdd*bit0(code_3)} {switch_4+10p} {vdd*bit0(code_4)}
+ {switch_5-10p} {vdd*bit0(code_4)} {switch_5+10p} {vdd*bit0(code_5)})

* Launch, pads and replica as in the bit-lane
Xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv 0 predriver
Xdrv gatep gaten en padp padn vdd_drv 0 driver
Xpadp padp 0 pad_esd
Xpadn padn 0 pad_esd
Xrep gatep gaten en rmute rc4 rc3 rc2 rc1 rc0 repp repn vdd_rep 0 replica

* Summing amplifier into its two slicers
* Slicer a is held in reset and slicer b latched, so the summing output carries
* the load of both at a sampling instant without their kickback.
Xsum padp padn repp repn en sump sumn vdd_sum 0 sum_amp
Xclka 0 vbench vbench clka INVx2_ASAP7_75t_L
Xclkb 0 vbench 0 clkb INVx2_ASAP7_75t_L
Rtrim 0 trim_low {1k*rscale}
Xsla sump sumn clka trim_low trim_low trim_low trim_low trim_low trim_low qa qab vdd_rx 0 slicer
Xslb sump sumn clkb trim_low trim_low trim_low trim_low trim_low trim_low qb qbb vdd_rx 0 slicer
Xloadqa 0 vdd_rx qa loadqa INVx1_ASAP7_75t_L
Xloadqab 0 vdd_rx qab loadqab INVx1_ASAP7_75t_L
Xloadqb 0 vdd_rx qb loadqb INVx1_ASAP7_75t_L
Xloadqbb 0 vdd_rx qbb loadqbb INVx1_ASAP7_75t_L

* Line and the far end, 50 ohm and its pad a leg, 20 ps edges
Xline padp padn farp farn 0 stripline_12mm
Cfarp farp 0 {150f*cscale}
Cfarn farn 0 {150f*cscale}
Rfarp farp far_srcp 50
Rfarn farn far_srcn 50
Vfarp far_srcp 0 pwl(0 {far_cm} {far_shift-10p} {far_cm} {far_shift+10p} {far_before}
+ {far_up-10p} {far_before} {far_up+10p} {far_after} {far_down-10p} {far_after} {far_down+10p} {far_before})
Vfarn far_srcn 0 pwl(0 {far_cm} {far_shift-10p} {far_cm} {far_shift+10p} {2*far_cm-far_before}
+ {far_up-10p} {2*far_cm-far_before} {far_up+10p} {2*far_cm-far_after}
+ {far_down-10p} {2*far_cm-far_after} {far_down+10p} {2*far_cm-far_before})

.options method=gear reltol=1e-3 rshunt=1e9
.tran 1p {stop} 0 1p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata launch.txt v(txd) v(txdb) v(padp) v(padn) v(repp) v(repn) v(sump) v(sumn) v(farp) v(farn) v(xsum.sum_a) v(xsum.sum_b)
echo launch_done
.endc
.end
