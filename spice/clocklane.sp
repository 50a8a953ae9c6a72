* Clock lane

.subckt clocklane ck8 ck8b ck8q ck8qb ck8d ck8db padp padn clk clkb clk4 clk2 det detb
+ en mute rmute short phase1 phase0 cm2 cm1 cm0 code4 code3 code2 code1 code0
+ td5 td4 td3 td2 td1 td0
+ vdd_ctx vdd_crep vdd_csum vdd_cbuf vss

* forwarded clock, a dummy mux toggled by the quadrature phase
xdum vdd_ctx vss ck8q ck8qb txc txcb vdd_ctx vss tx_mux2
xpre txc txcb cm2 cm1 cm0 en mute gatep gaten vdd_ctx vss predriver
xdrv gatep gaten en padp padn vdd_ctx vss driver
xpadp padp vss pad_esd
xpadn padn vss pad_esd
xrep gatep gaten en rmute code4 code3 code2 code1 code0 repp repn vdd_crep vss replica

* received clock
xshort padp padn repp repn short sinp sinn rinp rinn vdd_csum vss summing_short
xsum sinp sinn rinp rinn en clkinp clkinn vdd_csum vss sum_amp
xbuf clkinp clkinn clk clkb vdd_cbuf vss clock_buffer
xdiv clk clkb clk4 clk2 vdd_cbuf vss clock_divider

* Clock detect on amplitude, sampled on one of four 8 GHz phases. The slicer
* runs at a quarter rate from its own divider, because near its threshold it
* cannot also set its output latch within an 8 GHz half period at ss_hot.
xphase ck8 ck8b ck8d ck8db phase1 phase0 sel selb vdd_csum vss detector_phase
xdclk sel selb dclk4 dclk vdd_csum vss clock_divider
xdet clkinp clkinn dclk td5 td4 td3 td2 td1 td0 det detb vdd_csum vss slicer

.ends clocklane
