* One end, one bit-lane and the clock lane

.subckt end_one_lane d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b ck8q ck8qb ck8d ck8db
+ datap datan clockp clockn rx7 rx6 rx5 rx4 rx3 rx2 rx1 rx0 clk clkb clk4 clk2 det short phase1 phase0
+ en mute rmute cm2 cm1 cm0 code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 td5 td4 td3 td2 td1 td0
+ vdd_ser vdd_drv vdd_rep vdd_sum vdd_rx vdd_ctx vdd_crep vdd_csum vdd_cbuf vss

xlane d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b
+ clk clkb clk4 clk2 datap datan rx7 rx6 rx5 rx4 rx3 rx2 rx1 rx0
+ en mute rmute cm2 cm1 cm0 code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ vdd_ser vdd_drv vdd_rep vdd_sum vdd_rx vss bitlane

* ck8q launches the forwarded clock late by the line's skew, and ck8d is the
* quadrature phase without it, which the detector needs to sample evenly
xclock ck8 ck8b ck8q ck8qb ck8d ck8db clockp clockn clk clkb clk4 clk2 det detb
+ en mute rmute short phase1 phase0 cm2 cm1 cm0 code4 code3 code2 code1 code0
+ td5 td4 td3 td2 td1 td0
+ vdd_ctx vdd_crep vdd_csum vdd_cbuf vss clocklane

.ends end_one_lane
