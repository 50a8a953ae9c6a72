slicer threshold against trim code, through the summing amplifier

* Trim codes and pad ramps of the seven units
* Each unit's pad pair (differential volts) holds reset_low, jumps to rise_low
* and ramps up to rise_high, then holds reset_high, jumps to fall_high and
* ramps down to fall_low. The slicer keeps its last decision between its two
* thresholds at large trim codes, so each ramp starts after a run of the other
* decision, and the first ones and the first zeros mark the two thresholds.
.param code_0=-31 rise_low_0=-0.3 rise_high_0=0.3 fall_high_0=0.3 fall_low_0=-0.3
.param code_1=-16 rise_low_1=-0.3 rise_high_1=0.3 fall_high_1=0.3 fall_low_1=-0.3
.param code_2=-8 rise_low_2=-0.3 rise_high_2=0.3 fall_high_2=0.3 fall_low_2=-0.3
.param code_3=0 rise_low_3=-0.3 rise_high_3=0.3 fall_high_3=0.3 fall_low_3=-0.3
.param code_4=8 rise_low_4=-0.3 rise_high_4=0.3 fall_high_4=0.3 fall_low_4=-0.3
.param code_5=16 rise_low_5=-0.3 rise_high_5=0.3 fall_high_5=0.3 fall_low_5=-0.3
.param code_6=31 rise_low_6=-0.3 rise_high_6=0.3 fall_high_6=0.3 fall_low_6=-0.3
.param reset_low=-0.3 reset_high=0.3
.param rise_start=0.6n rise_stop=3n fall_start=3.4n fall_stop=5.8n stop=5.9n

* One unit: summing amplifier into two slicers on opposite phases, both at the code
.subckt threshold_unit clk clkb vdd vss params: code=0 rise_low=-0.3 rise_high=0.3 fall_high=0.3 fall_low=-0.3
.param sign={code > 0 ? 1 : 0}
.param size={abs(code)}
.param bit4={floor(size/16) - 2*floor(size/32)}
.param bit3={floor(size/8) - 2*floor(size/16)}
.param bit2={floor(size/4) - 2*floor(size/8)}
.param bit1={floor(size/2) - 2*floor(size/4)}
.param bit0={size - 2*floor(size/2)}

* Pad pair behind the pad's 25 ohm and a muted replica behind 100 ohm
Vpadp pad_srcp 0 pwl(0 {0.375+reset_low/2} {rise_start-100p} {0.375+reset_low/2}
+ {rise_start-50p} {0.375+rise_low/2} {rise_start} {0.375+rise_low/2} {rise_stop} {0.375+rise_high/2}
+ {rise_stop+50p} {0.375+reset_high/2} {fall_start-100p} {0.375+reset_high/2}
+ {fall_start-50p} {0.375+fall_high/2} {fall_start} {0.375+fall_high/2} {fall_stop} {0.375+fall_low/2})
Vpadn pad_srcn 0 pwl(0 {0.375-reset_low/2} {rise_start-100p} {0.375-reset_low/2}
+ {rise_start-50p} {0.375-rise_low/2} {rise_start} {0.375-rise_low/2} {rise_stop} {0.375-rise_high/2}
+ {rise_stop+50p} {0.375-reset_high/2} {fall_start-100p} {0.375-reset_high/2}
+ {fall_start-50p} {0.375-fall_high/2} {fall_start} {0.375-fall_high/2} {fall_stop} {0.375-fall_low/2})
Vrep rep_src 0 0.375
Rpadp pad_srcp padp 25
Rpadn pad_srcn padn 25
Rrepp rep_src repp 100
Rrepn rep_src repn 100
Xen 0 vdd 0 en INVx2_ASAP7_75t_L
Xsum padp padn repp repn en sump sumn vdd vss sum_amp

* Trim bits through the register output resistance
Vtrim5 t5 0 {sign*vdd}
Vtrim4 t4 0 {bit4*vdd}
Vtrim3 t3 0 {bit3*vdd}
Vtrim2 t2 0 {bit2*vdd}
Vtrim1 t1 0 {bit1*vdd}
Vtrim0 t0 0 {bit0*vdd}
Rtrim5 t5 trim5 {1k*rscale}
Rtrim4 t4 trim4 {1k*rscale}
Rtrim3 t3 trim3 {1k*rscale}
Rtrim2 t2 trim2 {1k*rscale}
Rtrim1 t1 trim1 {1k*rscale}
Rtrim0 t0 trim0 {1k*rscale}
Xsla sump sumn clk trim5 trim4 trim3 trim2 trim1 trim0 qa qab vdd vss slicer
Xslb sump sumn clkb trim5 trim4 trim3 trim2 trim1 trim0 qb qbb vdd vss slicer

* Deserialiser input equivalents
Xloadqa 0 vdd qa loadqa INVx1_ASAP7_75t_L
Xloadqab 0 vdd qab loadqab INVx1_ASAP7_75t_L
Xloadqb 0 vdd qb loadqb INVx1_ASAP7_75t_L
Xloadqbb 0 vdd qbb loadqbb INVx1_ASAP7_75t_L
.ends threshold_unit

* Supplies ramped from zero, because the slicer's operating point fails at ss_cold
Vdd vdd 0 pwl(0 0 100p {vdd})
Vclock vdd_clock 0 pwl(0 0 100p {vdd})

* Clock at 8 GHz through kit inverters, one pair a unit
Vclk clk_src 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Vclkb clkb_src 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)
Xclk0 0 vdd_clock clk_src clk0 INVx2_ASAP7_75t_L
Xclkb0 0 vdd_clock clkb_src clkb0 INVx2_ASAP7_75t_L
Xclk1 0 vdd_clock clk_src clk1 INVx2_ASAP7_75t_L
Xclkb1 0 vdd_clock clkb_src clkb1 INVx2_ASAP7_75t_L
Xclk2 0 vdd_clock clk_src clk2 INVx2_ASAP7_75t_L
Xclkb2 0 vdd_clock clkb_src clkb2 INVx2_ASAP7_75t_L
Xclk3 0 vdd_clock clk_src clk3 INVx2_ASAP7_75t_L
Xclkb3 0 vdd_clock clkb_src clkb3 INVx2_ASAP7_75t_L
Xclk4 0 vdd_clock clk_src clk4 INVx2_ASAP7_75t_L
Xclkb4 0 vdd_clock clkb_src clkb4 INVx2_ASAP7_75t_L
Xclk5 0 vdd_clock clk_src clk5 INVx2_ASAP7_75t_L
Xclkb5 0 vdd_clock clkb_src clkb5 INVx2_ASAP7_75t_L
Xclk6 0 vdd_clock clk_src clk6 INVx2_ASAP7_75t_L
Xclkb6 0 vdd_clock clkb_src clkb6 INVx2_ASAP7_75t_L

* Units under test
Xu0 clk0 clkb0 vdd 0 threshold_unit code={code_0} rise_low={rise_low_0} rise_high={rise_high_0}
+ fall_high={fall_high_0} fall_low={fall_low_0}
Xu1 clk1 clkb1 vdd 0 threshold_unit code={code_1} rise_low={rise_low_1} rise_high={rise_high_1}
+ fall_high={fall_high_1} fall_low={fall_low_1}
Xu2 clk2 clkb2 vdd 0 threshold_unit code={code_2} rise_low={rise_low_2} rise_high={rise_high_2}
+ fall_high={fall_high_2} fall_low={fall_low_2}
Xu3 clk3 clkb3 vdd 0 threshold_unit code={code_3} rise_low={rise_low_3} rise_high={rise_high_3}
+ fall_high={fall_high_3} fall_low={fall_low_3}
Xu4 clk4 clkb4 vdd 0 threshold_unit code={code_4} rise_low={rise_low_4} rise_high={rise_high_4}
+ fall_high={fall_high_4} fall_low={fall_low_4}
Xu5 clk5 clkb5 vdd 0 threshold_unit code={code_5} rise_low={rise_low_5} rise_high={rise_high_5}
+ fall_high={fall_high_5} fall_low={fall_low_5}
Xu6 clk6 clkb6 vdd 0 threshold_unit code={code_6} rise_low={rise_low_6} rise_high={rise_high_6}
+ fall_high={fall_high_6} fall_low={fall_low_6}

.options method=gear reltol=1e-3 rshunt=1e9
.tran 1p {stop} 0 2p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata threshold.txt v(clk0) v(clkb0) v(xu0.sump) v(xu0.sumn) v(xu0.qa) v(xu0.qb) v(xu1.sump) v(xu1.sumn) v(xu1.qa) v(xu1.qb) v(xu2.sump) v(xu2.sumn) v(xu2.qa) v(xu2.qb) v(xu3.sump) v(xu3.sumn) v(xu3.qa) v(xu3.qb) v(xu4.sump) v(xu4.sumn) v(xu4.qa) v(xu4.qb) v(xu5.sump) v(xu5.sumn) v(xu5.qa) v(xu5.qb) v(xu6.sump) v(xu6.sumn) v(xu6.qa) v(xu6.qb)
echo threshold_done
.endc
.end
