* Bit-lane

.subckt bitlane d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b
+ clk clkb clk4 clk2 padp padn rx7 rx6 rx5 rx4 rx3 rx2 rx1 rx0
+ en mute rmute cm2 cm1 cm0 code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ vdd_ser vdd_drv vdd_rep vdd_sum vdd_rx vss

* serialiser
xmux d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b txd txdb even odd sel8 vdd_ser vss mux8_halves

* launch
xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv vss predriver
xdrv gatep gaten en padp padn vdd_drv vss driver
xpadp padp vss pad_esd
xpadn padn vss pad_esd

* own-drive replica
xrep gatep gaten en rmute code4 code3 code2 code1 code0 repp repn vdd_rep vss replica

* receive
xsum padp padn repp repn en sump sumn vdd_sum vss sum_amp
xtap even odd ck8 ck8b en mute tap4 tap3 tap2 tap1 tap0 sump sumn vdd_sum vss echo_tap
xsla sump sumn clk ta5 ta4 ta3 ta2 ta1 ta0 qa qab vdd_rx vss slicer
xslb sump sumn clkb tb5 tb4 tb3 tb2 tb1 tb0 qb qbb vdd_rx vss slicer
xdesa qa clk4 clk2 rx7 rx5 rx3 rx1 vdd_rx vss deser4
xdesb qb clk4 clk2 rx6 rx4 rx2 rx0 vdd_rx vss deser4

.ends bitlane
