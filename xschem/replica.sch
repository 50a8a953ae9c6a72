v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=mute}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=code4}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=code3}
C {devices/iopin.sym} -600 -480 0 0 {name=p7 lab=code2}
C {devices/iopin.sym} -600 -460 0 0 {name=p8 lab=code1}
C {devices/iopin.sym} -600 -440 0 0 {name=p9 lab=code0}
C {devices/iopin.sym} -600 -420 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} -600 -380 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p13 lab=vss}
T {enable and mute} -400 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 -260 0 0 {name=M1 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives one switch gate"}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -260 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -420 -260 0 0 {name=l4 lab=en}
C {symbols/nfet.sym} -400 -160 0 0 {name=M2 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives one switch gate"}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -380 -160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l8 lab=en}
C {symbols/pfet.sym} -300 -260 0 0 {name=M3 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two pass gates"}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l9 lab=muteb}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l12 lab=mute}
C {symbols/nfet.sym} -300 -160 0 0 {name=M4 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two pass gates"}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l13 lab=muteb}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l16 lab=mute}
T {gate pass and mute} -400 0 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 80 0 0 {name=M5 model=nmos_lvt l=20n nfin=8 nf=8 comment="small delay into follower and steering gates"}
C {devices/lab_pin.sym} -380 50 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} -380 110 0 1 {name=l18 lab=inp}
C {devices/lab_pin.sym} -380 80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -420 80 0 0 {name=l20 lab=muteb}
C {symbols/nfet.sym} -300 80 0 0 {name=M6 model=nmos_lvt l=20n nfin=8 nf=8 comment="small delay into follower and steering gates"}
C {devices/lab_pin.sym} -280 50 0 1 {name=l21 lab=gn}
C {devices/lab_pin.sym} -280 110 0 1 {name=l22 lab=inn}
C {devices/lab_pin.sym} -280 80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -320 80 0 0 {name=l24 lab=muteb}
C {symbols/nfet.sym} -200 80 0 0 {name=M7 model=nmos_lvt l=20n nfin=8 nf=1 comment="holds both gates at the low level"}
C {devices/lab_pin.sym} -180 50 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} -180 110 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -180 80 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -220 80 0 0 {name=l28 lab=mute}
C {symbols/nfet.sym} -100 80 0 0 {name=M8 model=nmos_lvt l=20n nfin=8 nf=1 comment="holds both gates at the low level"}
C {devices/lab_pin.sym} -80 50 0 1 {name=l29 lab=gn}
C {devices/lab_pin.sym} -80 110 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -80 80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -120 80 0 0 {name=l32 lab=mute}
T {supply switch} 300 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 300 -260 0 0 {name=M9 model=pmos_lvt l=20n nfin=8 nf=32 comment="small drop at full current"}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l33 lab=top}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l36 lab=enb}
T {cross-coupled sources} 500 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 500 -260 0 0 {name=M10 model=pmos_lvt l=20n nfin=8 nf=10 comment="quarter of the driver's"}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l38 lab=top}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l40 lab=xn}
C {symbols/pfet.sym} 600 -260 0 0 {name=M11 model=pmos_lvt l=20n nfin=8 nf=10 comment="quarter of the driver's"}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l42 lab=top}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l44 lab=xp}
T {source followers} 500 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 500 -80 0 0 {name=M12 model=pmos_lvt l=20n nfin=8 nf=96 comment="low 1/gm at low overdrive"}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l46 lab=xp}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l48 lab=gp}
C {symbols/pfet.sym} 600 -80 0 0 {name=M13 model=pmos_lvt l=20n nfin=8 nf=96 comment="low 1/gm at low overdrive"}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l50 lab=xn}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l52 lab=gn}
T {series resistors} 800 -340 0 0 0.3 0.3 {}
C {devices/res.sym} 800 -260 0 0 {name=R1 value="\{80*rscale\}" m=1 comment="rest of the 50 ohm times four"}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l53 lab=xp}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l54 lab=outp}
C {devices/res.sym} 900 -260 0 0 {name=R2 value="\{80*rscale\}" m=1 comment="rest of the 50 ohm times four"}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l55 lab=xn}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l56 lab=outn}
T {coded load} 1100 -340 0 0 0.3 0.3 {}
C {devices/res.sym} 1100 -260 0 0 {name=R3 value="\{430*rscale\}" m=1 comment="largest swing at code 0, ff_cold with 10 % to spare"}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l58 lab=la}
C {devices/res.sym} 1200 -260 0 0 {name=R4 value="\{4480*rscale\}" m=1 comment="code unit, code 31 reaches ss_hot with 12 % to spare"}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l60 lab=la0}
C {symbols/pfet.sym} 1260 -180 0 0 {name=M14 model=pmos_lvt l=20n nfin=8 nf=3 comment="sixth of the bit 0 leg at tt"}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l61 lab=la}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l62 lab=la0}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l64 lab=codeb0}
C {devices/res.sym} 1350 -260 0 0 {name=R5 value="\{2240*rscale\}" m=1 comment="bit 1, two units"}
C {devices/lab_pin.sym} 1350 -290 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1350 -230 0 0 {name=l66 lab=la1}
C {symbols/pfet.sym} 1410 -180 0 0 {name=M15 model=pmos_lvt l=20n nfin=8 nf=6 comment="sixth of the bit 1 leg at tt"}
C {devices/lab_pin.sym} 1430 -150 0 1 {name=l67 lab=la}
C {devices/lab_pin.sym} 1430 -210 0 1 {name=l68 lab=la1}
C {devices/lab_pin.sym} 1430 -180 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1390 -180 0 0 {name=l70 lab=codeb1}
C {devices/res.sym} 1500 -260 0 0 {name=R6 value="\{1120*rscale\}" m=1 comment="bit 2, four units"}
C {devices/lab_pin.sym} 1500 -290 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l72 lab=la2}
C {symbols/pfet.sym} 1560 -180 0 0 {name=M16 model=pmos_lvt l=20n nfin=8 nf=12 comment="sixth of the bit 2 leg at tt"}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l73 lab=la}
C {devices/lab_pin.sym} 1580 -210 0 1 {name=l74 lab=la2}
C {devices/lab_pin.sym} 1580 -180 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1540 -180 0 0 {name=l76 lab=codeb2}
C {devices/res.sym} 1650 -260 0 0 {name=R7 value="\{560*rscale\}" m=1 comment="bit 3, eight units"}
C {devices/lab_pin.sym} 1650 -290 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1650 -230 0 0 {name=l78 lab=la3}
C {symbols/pfet.sym} 1710 -180 0 0 {name=M17 model=pmos_lvt l=20n nfin=8 nf=24 comment="sixth of the bit 3 leg at tt"}
C {devices/lab_pin.sym} 1730 -150 0 1 {name=l79 lab=la}
C {devices/lab_pin.sym} 1730 -210 0 1 {name=l80 lab=la3}
C {devices/lab_pin.sym} 1730 -180 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1690 -180 0 0 {name=l82 lab=codeb3}
C {devices/res.sym} 1800 -260 0 0 {name=R8 value="\{280*rscale\}" m=1 comment="bit 4, sixteen units"}
C {devices/lab_pin.sym} 1800 -290 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l84 lab=la4}
C {symbols/pfet.sym} 1860 -180 0 0 {name=M18 model=pmos_lvt l=20n nfin=8 nf=48 comment="sixth of the bit 4 leg at tt"}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l85 lab=la}
C {devices/lab_pin.sym} 1880 -210 0 1 {name=l86 lab=la4}
C {devices/lab_pin.sym} 1880 -180 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1840 -180 0 0 {name=l88 lab=codeb4}
C {devices/res.sym} 1100 -60 0 0 {name=R9 value="\{430*rscale\}" m=1 comment="largest swing at code 0, ff_cold with 10 % to spare"}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l90 lab=lb}
C {devices/res.sym} 1200 -60 0 0 {name=R10 value="\{4480*rscale\}" m=1 comment="code unit, code 31 reaches ss_hot with 12 % to spare"}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l92 lab=lb0}
C {symbols/pfet.sym} 1260 20 0 0 {name=M19 model=pmos_lvt l=20n nfin=8 nf=3 comment="sixth of the bit 0 leg at tt"}
C {devices/lab_pin.sym} 1280 50 0 1 {name=l93 lab=lb}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l94 lab=lb0}
C {devices/lab_pin.sym} 1280 20 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l96 lab=codeb0}
C {devices/res.sym} 1350 -60 0 0 {name=R11 value="\{2240*rscale\}" m=1 comment="bit 1, two units"}
C {devices/lab_pin.sym} 1350 -90 0 0 {name=l97 lab=outn}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l98 lab=lb1}
C {symbols/pfet.sym} 1410 20 0 0 {name=M20 model=pmos_lvt l=20n nfin=8 nf=6 comment="sixth of the bit 1 leg at tt"}
C {devices/lab_pin.sym} 1430 50 0 1 {name=l99 lab=lb}
C {devices/lab_pin.sym} 1430 -10 0 1 {name=l100 lab=lb1}
C {devices/lab_pin.sym} 1430 20 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1390 20 0 0 {name=l102 lab=codeb1}
C {devices/res.sym} 1500 -60 0 0 {name=R12 value="\{1120*rscale\}" m=1 comment="bit 2, four units"}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l104 lab=lb2}
C {symbols/pfet.sym} 1560 20 0 0 {name=M21 model=pmos_lvt l=20n nfin=8 nf=12 comment="sixth of the bit 2 leg at tt"}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l105 lab=lb}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l106 lab=lb2}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l108 lab=codeb2}
C {devices/res.sym} 1650 -60 0 0 {name=R13 value="\{560*rscale\}" m=1 comment="bit 3, eight units"}
C {devices/lab_pin.sym} 1650 -90 0 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l110 lab=lb3}
C {symbols/pfet.sym} 1710 20 0 0 {name=M22 model=pmos_lvt l=20n nfin=8 nf=24 comment="sixth of the bit 3 leg at tt"}
C {devices/lab_pin.sym} 1730 50 0 1 {name=l111 lab=lb}
C {devices/lab_pin.sym} 1730 -10 0 1 {name=l112 lab=lb3}
C {devices/lab_pin.sym} 1730 20 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1690 20 0 0 {name=l114 lab=codeb3}
C {devices/res.sym} 1800 -60 0 0 {name=R14 value="\{280*rscale\}" m=1 comment="bit 4, sixteen units"}
C {devices/lab_pin.sym} 1800 -90 0 0 {name=l115 lab=outn}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l116 lab=lb4}
C {symbols/pfet.sym} 1860 20 0 0 {name=M23 model=pmos_lvt l=20n nfin=8 nf=48 comment="sixth of the bit 4 leg at tt"}
C {devices/lab_pin.sym} 1880 50 0 1 {name=l117 lab=lb}
C {devices/lab_pin.sym} 1880 -10 0 1 {name=l118 lab=lb4}
C {devices/lab_pin.sym} 1880 20 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1840 20 0 0 {name=l120 lab=codeb4}
T {line shape} 1100 120 0 0 0.3 0.3 {}
C {devices/res.sym} 1100 200 0 0 {name=R15 value="\{46*rscale\}" m=1 comment="line loss above the knee"}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l121 lab=la}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l122 lab=lb}
C {devices/capa.sym} 1200 200 0 0 {name=C1 value="\{1150f*cscale\}" m=1 comment="knee near 3 GHz"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l123 lab=la}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l124 lab=lb}
C {devices/capa.sym} 1300 200 0 0 {name=C2 value="\{15f*cscale\}" m=1 comment="quarter of the pad, less what the gate switch lags"}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1400 200 0 0 {name=C3 value="\{15f*cscale\}" m=1 comment="quarter of the pad, less what the gate switch lags"}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l128 lab=vss}
T {code inverters} 1900 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1900 -260 0 0 {name=M24 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l129 lab=codeb0}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1880 -260 0 0 {name=l132 lab=code0}
C {symbols/nfet.sym} 1900 -160 0 0 {name=M25 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l133 lab=codeb0}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l136 lab=code0}
C {symbols/pfet.sym} 2000 -260 0 0 {name=M26 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l137 lab=codeb1}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l140 lab=code1}
C {symbols/nfet.sym} 2000 -160 0 0 {name=M27 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2020 -190 0 1 {name=l141 lab=codeb1}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2020 -160 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l144 lab=code1}
C {symbols/pfet.sym} 2100 -260 0 0 {name=M28 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l145 lab=codeb2}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2120 -260 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l148 lab=code2}
C {symbols/nfet.sym} 2100 -160 0 0 {name=M29 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l149 lab=codeb2}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l152 lab=code2}
C {symbols/pfet.sym} 2200 -260 0 0 {name=M30 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l153 lab=codeb3}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l156 lab=code3}
C {symbols/nfet.sym} 2200 -160 0 0 {name=M31 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l157 lab=codeb3}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l160 lab=code3}
C {symbols/pfet.sym} 2300 -260 0 0 {name=M32 model=pmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l161 lab=codeb4}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2280 -260 0 0 {name=l164 lab=code4}
C {symbols/nfet.sym} 2300 -160 0 0 {name=M33 model=nmos_lvt l=20n nfin=2 nf=1 comment="drives two switch gates"}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l165 lab=codeb4}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l168 lab=code4}
T {gm bias} 2500 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2500 -260 0 0 {name=M34 model=pmos_lvt l=20n nfin=8 nf=1 comment="quarter of the driver's diode"}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l221 lab=bias}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2480 -260 0 0 {name=l224 lab=bias}
C {symbols/pfet.sym} 2600 -260 0 0 {name=M35 model=pmos_lvt l=20n nfin=8 nf=4 comment="four times the diode for gm bias"}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l225 lab=nbias}
C {devices/lab_pin.sym} 2620 -290 0 1 {name=l226 lab=degen}
C {devices/lab_pin.sym} 2620 -260 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 2580 -260 0 0 {name=l228 lab=bias}
C {devices/res.sym} 2700 -260 0 0 {name=R16 value="\{3600*rscale\}" m=1 comment="four times the driver's, same reference gm per fin"}
C {devices/lab_pin.sym} 2700 -290 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l230 lab=degen}
C {symbols/nfet.sym} 2500 -160 0 0 {name=M36 model=nmos_lvt l=20n nfin=8 nf=1 comment="equal mirror to the diode"}
C {devices/lab_pin.sym} 2520 -190 0 1 {name=l231 lab=bias}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 2520 -160 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2480 -160 0 0 {name=l234 lab=nbias}
C {symbols/nfet.sym} 2600 -160 0 0 {name=M37 model=nmos_lvt l=20n nfin=8 nf=1 comment="mirror diode"}
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l235 lab=nbias}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 2580 -160 0 0 {name=l238 lab=nbias}
C {devices/res.sym} 2700 -160 0 0 {name=R17 value="\{800000*rscale\}" m=1 comment="start-up leak"}
C {devices/lab_pin.sym} 2700 -190 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2700 -130 0 0 {name=l240 lab=nbias}
C {symbols/pfet.sym} 2800 -260 0 0 {name=M38 model=pmos_lvt l=20n nfin=2 nf=1 comment="holds mirror off when disabled"}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l241 lab=bias}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2820 -260 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2780 -260 0 0 {name=l244 lab=en}
C {symbols/nfet.sym} 2800 -160 0 0 {name=M39 model=nmos_lvt l=20n nfin=2 nf=1 comment="holds reference off when disabled"}
C {devices/lab_pin.sym} 2820 -190 0 1 {name=l245 lab=nbias}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2820 -160 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l248 lab=enb}
T {gated steering} 3000 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 3000 -260 0 0 {name=M40 model=pmos_lvt l=20n nfin=8 nf=44 comment="quarter of the driver's"}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l249 lab=steer}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 3020 -260 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=l252 lab=bias}
C {symbols/pfet.sym} 3000 -160 0 0 {name=M41 model=pmos_lvt l=20n nfin=8 nf=12 comment="quarter of the driver's"}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l253 lab=xp}
C {devices/lab_pin.sym} 3020 -190 0 1 {name=l254 lab=steer}
C {devices/lab_pin.sym} 3020 -160 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l256 lab=gn}
C {symbols/pfet.sym} 3100 -160 0 0 {name=M42 model=pmos_lvt l=20n nfin=8 nf=12 comment="quarter of the driver's"}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l257 lab=xn}
C {devices/lab_pin.sym} 3120 -190 0 1 {name=l258 lab=steer}
C {devices/lab_pin.sym} 3120 -160 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 3080 -160 0 0 {name=l260 lab=gp}
T {wire loads} -400 300 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 360 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 330 0 0 {name=l169 lab=enb}
C {devices/lab_pin.sym} -400 390 0 0 {name=l170 lab=vss}
C {devices/capa.sym} -320 360 0 0 {name=C5 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 330 0 0 {name=l171 lab=muteb}
C {devices/lab_pin.sym} -320 390 0 0 {name=l172 lab=vss}
C {devices/capa.sym} -240 360 0 0 {name=C6 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 330 0 0 {name=l173 lab=gp}
C {devices/lab_pin.sym} -240 390 0 0 {name=l174 lab=vss}
C {devices/capa.sym} -160 360 0 0 {name=C7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 330 0 0 {name=l175 lab=gn}
C {devices/lab_pin.sym} -160 390 0 0 {name=l176 lab=vss}
C {devices/capa.sym} -80 360 0 0 {name=C8 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -80 330 0 0 {name=l177 lab=top}
C {devices/lab_pin.sym} -80 390 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 0 360 0 0 {name=C9 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 0 330 0 0 {name=l179 lab=xp}
C {devices/lab_pin.sym} 0 390 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 80 360 0 0 {name=C10 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 80 330 0 0 {name=l181 lab=xn}
C {devices/lab_pin.sym} 80 390 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 160 360 0 0 {name=C11 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 160 330 0 0 {name=l183 lab=la}
C {devices/lab_pin.sym} 160 390 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 240 360 0 0 {name=C12 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 240 330 0 0 {name=l185 lab=lb}
C {devices/lab_pin.sym} 240 390 0 0 {name=l186 lab=vss}
C {devices/capa.sym} -400 460 0 0 {name=C13 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 430 0 0 {name=l187 lab=codeb0}
C {devices/lab_pin.sym} -400 490 0 0 {name=l188 lab=vss}
C {devices/capa.sym} -320 460 0 0 {name=C14 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 430 0 0 {name=l189 lab=codeb1}
C {devices/lab_pin.sym} -320 490 0 0 {name=l190 lab=vss}
C {devices/capa.sym} -240 460 0 0 {name=C15 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 430 0 0 {name=l191 lab=codeb2}
C {devices/lab_pin.sym} -240 490 0 0 {name=l192 lab=vss}
C {devices/capa.sym} -160 460 0 0 {name=C16 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 430 0 0 {name=l193 lab=codeb3}
C {devices/lab_pin.sym} -160 490 0 0 {name=l194 lab=vss}
C {devices/capa.sym} -80 460 0 0 {name=C17 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -80 430 0 0 {name=l195 lab=codeb4}
C {devices/lab_pin.sym} -80 490 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 0 460 0 0 {name=C18 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 0 430 0 0 {name=l197 lab=la0}
C {devices/lab_pin.sym} 0 490 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 80 460 0 0 {name=C19 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 80 430 0 0 {name=l199 lab=la1}
C {devices/lab_pin.sym} 80 490 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 160 460 0 0 {name=C20 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 160 430 0 0 {name=l201 lab=la2}
C {devices/lab_pin.sym} 160 490 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 240 460 0 0 {name=C21 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 240 430 0 0 {name=l203 lab=la3}
C {devices/lab_pin.sym} 240 490 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 320 460 0 0 {name=C22 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 320 430 0 0 {name=l205 lab=la4}
C {devices/lab_pin.sym} 320 490 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 400 460 0 0 {name=C23 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 400 430 0 0 {name=l207 lab=lb0}
C {devices/lab_pin.sym} 400 490 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 480 460 0 0 {name=C24 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 480 430 0 0 {name=l209 lab=lb1}
C {devices/lab_pin.sym} 480 490 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 560 460 0 0 {name=C25 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 560 430 0 0 {name=l211 lab=lb2}
C {devices/lab_pin.sym} 560 490 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 640 460 0 0 {name=C26 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 640 430 0 0 {name=l213 lab=lb3}
C {devices/lab_pin.sym} 640 490 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 720 460 0 0 {name=C27 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 720 430 0 0 {name=l215 lab=lb4}
C {devices/lab_pin.sym} 720 490 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 800 360 0 0 {name=C28 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} 800 330 0 0 {name=l217 lab=outp}
C {devices/lab_pin.sym} 800 390 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 880 360 0 0 {name=C29 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} 880 330 0 0 {name=l219 lab=outn}
C {devices/lab_pin.sym} 880 390 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 320 360 0 0 {name=C30 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 320 330 0 0 {name=l261 lab=bias}
C {devices/lab_pin.sym} 320 390 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 400 360 0 0 {name=C31 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 400 330 0 0 {name=l263 lab=nbias}
C {devices/lab_pin.sym} 400 390 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 480 360 0 0 {name=C32 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 480 330 0 0 {name=l265 lab=steer}
C {devices/lab_pin.sym} 480 390 0 0 {name=l266 lab=vss}
