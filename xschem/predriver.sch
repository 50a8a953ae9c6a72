v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=inb}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=cm_code2}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=cm_code1}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=cm_code0}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -600 -480 0 0 {name=p7 lab=mute}
C {devices/iopin.sym} -600 -460 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -600 -440 0 0 {name=p9 lab=outn}
C {devices/iopin.sym} -600 -420 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=vss}
T {mute inverse} -400 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 -260 0 0 {name=M1 model=pmos_lvt l=20n nfin=2 nf=1 comment="static, two mute gates and a NAND"}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=muteb}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -260 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -420 -260 0 0 {name=l4 lab=mute}
C {symbols/nfet.sym} -400 -160 0 0 {name=M2 model=nmos_lvt l=20n nfin=2 nf=1 comment="static, two mute gates and a NAND"}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l5 lab=muteb}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -380 -160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l8 lab=mute}
T {tail and pair} -100 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -100 -260 0 0 {name=M3 model=pmos_lvt l=20n nfin=8 nf=16 comment="switch well below tail resistor, off while muted"}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l12 lab=data_tail_off}
C {devices/res.sym} 0 -260 0 0 {name=R1 value="\{120*rscale\}" m=1 comment="sets pair current"}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l14 lab=common}
C {symbols/pfet.sym} -100 -120 0 0 {name=M4 model=pmos_lvt l=20n nfin=8 nf=16 comment="full steering from CMOS levels"}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l16 lab=common}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l18 lab=in}
C {symbols/pfet.sym} 0 -120 0 0 {name=M5 model=pmos_lvt l=20n nfin=8 nf=16 comment="full steering from CMOS levels"}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l20 lab=common}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l22 lab=inb}
T {loads} 200 -340 0 0 0.3 0.3 {}
C {devices/res.sym} 200 -120 0 0 {name=R2 value="\{150*rscale\}" m=1 comment="swing and follower gate edge"}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l24 lab=cm}
C {devices/res.sym} 300 -120 0 0 {name=R3 value="\{150*rscale\}" m=1 comment="swing and follower gate edge"}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l26 lab=cm}
T {common-mode resistor} 500 -340 0 0 0.3 0.3 {}
C {devices/res.sym} 500 -120 0 0 {name=R4 value="\{200*rscale\}" m=1 comment="highest level at code 0"}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l27 lab=cm}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l28 lab=vss}
C {symbols/nfet.sym} 650 -120 0 0 {name=M6 model=nmos_lvt l=20n nfin=8 nf=16 comment="four units"}
C {devices/lab_pin.sym} 670 -150 0 1 {name=l29 lab=cm}
C {devices/lab_pin.sym} 670 -90 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 670 -120 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 630 -120 0 0 {name=l32 lab=cm_code2}
C {symbols/nfet.sym} 750 -120 0 0 {name=M7 model=nmos_lvt l=20n nfin=8 nf=8 comment="two units"}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l33 lab=cm}
C {devices/lab_pin.sym} 770 -90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 730 -120 0 0 {name=l36 lab=cm_code1}
C {symbols/nfet.sym} 850 -120 0 0 {name=M8 model=nmos_lvt l=20n nfin=8 nf=4 comment="one unit"}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l37 lab=cm}
C {devices/lab_pin.sym} 870 -90 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 830 -120 0 0 {name=l40 lab=cm_code0}
T {mute} 1000 -340 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 1000 -120 0 0 {name=M9 model=nmos_lvt l=20n nfin=8 nf=8 comment="well below twice the load"}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l44 lab=mute}
T {wire loads} -400 60 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 120 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 90 0 0 {name=l45 lab=muteb}
C {devices/lab_pin.sym} -400 150 0 0 {name=l46 lab=vss}
C {devices/capa.sym} -320 120 0 0 {name=C2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 90 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} -320 150 0 0 {name=l48 lab=vss}
C {devices/capa.sym} -240 120 0 0 {name=C3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 90 0 0 {name=l49 lab=common}
C {devices/lab_pin.sym} -240 150 0 0 {name=l50 lab=vss}
C {devices/capa.sym} -160 120 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 90 0 0 {name=l51 lab=cm}
C {devices/lab_pin.sym} -160 150 0 0 {name=l52 lab=vss}
C {devices/capa.sym} -80 120 0 0 {name=C5 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} -80 90 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} -80 150 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 0 120 0 0 {name=C6 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} 0 90 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 0 150 0 0 {name=l56 lab=vss}
T {tail select} -400 -840 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 -760 0 0 {name=M10 model=pmos_lvt l=20n nfin=2 nf=1 comment="static, one tail switch gate"}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l101 lab=data_tail_off}
C {devices/lab_pin.sym} -380 -790 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -380 -760 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} -420 -760 0 1 {name=l104 lab=en}
C {symbols/pfet.sym} -300 -760 0 0 {name=M11 model=pmos_lvt l=20n nfin=2 nf=1 comment="static, one tail switch gate"}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l105 lab=data_tail_off}
C {devices/lab_pin.sym} -280 -790 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} -280 -760 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -320 -760 0 1 {name=l108 lab=muteb}
C {symbols/nfet.sym} -400 -660 0 0 {name=M12 model=nmos_lvt l=20n nfin=4 nf=1 comment="stacked, as strong as one pull-up"}
C {devices/lab_pin.sym} -380 -690 0 1 {name=l109 lab=data_tail_off}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l110 lab=data_stack}
C {devices/lab_pin.sym} -380 -660 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} -420 -660 0 1 {name=l112 lab=en}
C {symbols/nfet.sym} -400 -560 0 0 {name=M13 model=nmos_lvt l=20n nfin=4 nf=1 comment="stacked, as strong as one pull-up"}
C {devices/lab_pin.sym} -380 -590 0 1 {name=l113 lab=data_stack}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} -380 -560 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} -420 -560 0 1 {name=l116 lab=muteb}
C {symbols/pfet.sym} -100 -760 0 0 {name=M14 model=pmos_lvt l=20n nfin=2 nf=1 comment="static, one tail switch gate"}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l117 lab=mute_tail_off}
C {devices/lab_pin.sym} -80 -790 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} -80 -760 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -120 -760 0 1 {name=l120 lab=en}
C {symbols/pfet.sym} 0 -760 0 0 {name=M15 model=pmos_lvt l=20n nfin=2 nf=1 comment="static, one tail switch gate"}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l121 lab=mute_tail_off}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 -760 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -20 -760 0 1 {name=l124 lab=mute}
C {symbols/nfet.sym} -100 -660 0 0 {name=M16 model=nmos_lvt l=20n nfin=4 nf=1 comment="stacked, as strong as one pull-up"}
C {devices/lab_pin.sym} -80 -690 0 1 {name=l125 lab=mute_tail_off}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l126 lab=mute_stack}
C {devices/lab_pin.sym} -80 -660 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} -120 -660 0 1 {name=l128 lab=en}
C {symbols/nfet.sym} -100 -560 0 0 {name=M17 model=nmos_lvt l=20n nfin=4 nf=1 comment="stacked, as strong as one pull-up"}
C {devices/lab_pin.sym} -80 -590 0 1 {name=l129 lab=mute_stack}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} -80 -560 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} -120 -560 0 1 {name=l132 lab=mute}
T {balanced mute tail} 200 -840 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 200 -760 0 0 {name=M18 model=pmos_lvt l=20n nfin=8 nf=16 comment="same switch as the data tail"}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l133 lab=mute_tail}
C {devices/lab_pin.sym} 220 -790 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 220 -760 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 180 -760 0 1 {name=l136 lab=mute_tail_off}
C {devices/res.sym} 300 -760 0 0 {name=R5 value="\{120*rscale\}" m=1 comment="same current as the data tail"}
C {devices/lab_pin.sym} 300 -790 0 1 {name=l137 lab=mute_tail}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l138 lab=mute_common}
C {symbols/pfet.sym} 200 -620 0 0 {name=M19 model=pmos_lvt l=20n nfin=8 nf=8 comment="half a pair device, same current density"}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l139 lab=outp}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l140 lab=mute_common}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 180 -620 0 1 {name=l142 lab=muteb}
C {symbols/pfet.sym} 300 -620 0 0 {name=M20 model=pmos_lvt l=20n nfin=8 nf=8 comment="half a pair device, same current density"}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l143 lab=outn}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l144 lab=mute_common}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l146 lab=muteb}
C {devices/capa.sym} 640 120 0 0 {name=C7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 640 90 0 1 {name=l147 lab=data_tail_off}
C {devices/lab_pin.sym} 640 150 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 720 120 0 0 {name=C8 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 720 90 0 1 {name=l149 lab=data_stack}
C {devices/lab_pin.sym} 720 150 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 800 120 0 0 {name=C9 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 800 90 0 1 {name=l151 lab=mute_tail_off}
C {devices/lab_pin.sym} 800 150 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 880 120 0 0 {name=C10 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 880 90 0 1 {name=l153 lab=mute_stack}
C {devices/lab_pin.sym} 880 150 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 960 120 0 0 {name=C11 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 960 90 0 1 {name=l155 lab=mute_tail}
C {devices/lab_pin.sym} 960 150 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 1040 120 0 0 {name=C12 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l157 lab=mute_common}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l158 lab=vss}
