v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -800 -980 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -800 -960 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -800 -940 0 0 {name=p4 lab=trim5}
C {devices/iopin.sym} -800 -920 0 0 {name=p5 lab=trim4}
C {devices/iopin.sym} -800 -900 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -800 -880 0 0 {name=p7 lab=trim2}
C {devices/iopin.sym} -800 -860 0 0 {name=p8 lab=trim1}
C {devices/iopin.sym} -800 -840 0 0 {name=p9 lab=trim0}
C {devices/iopin.sym} -800 -820 0 0 {name=p10 lab=q}
C {devices/iopin.sym} -800 -800 0 0 {name=p11 lab=qb}
C {devices/iopin.sym} -800 -780 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -800 -760 0 0 {name=p13 lab=vss}
T {StrongARM} -400 -520 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 -400 0 0 {name=M1 model=pmos_lvt l=20n nfin=2 nf=1 comment="precharge within half a period"}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l4 lab=clk}
C {symbols/pfet.sym} -250 -400 0 0 {name=M2 model=pmos_lvt l=20n nfin=4 nf=1 comment="regeneration, same fins as NMOS"}
C {devices/lab_pin.sym} -230 -370 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -230 -430 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -230 -400 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -270 -400 0 0 {name=l8 lab=outp}
C {symbols/pfet.sym} -50 -400 0 0 {name=M3 model=pmos_lvt l=20n nfin=4 nf=1 comment="regeneration, same fins as NMOS"}
C {devices/lab_pin.sym} -30 -370 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -30 -430 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -30 -400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -70 -400 0 0 {name=l12 lab=outn}
C {symbols/pfet.sym} 100 -400 0 0 {name=M4 model=pmos_lvt l=20n nfin=2 nf=1 comment="precharge within half a period"}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l16 lab=clk}
C {symbols/nfet.sym} -250 -280 0 0 {name=M5 model=nmos_lvt l=20n nfin=4 nf=1 comment="regeneration gain at low current"}
C {devices/lab_pin.sym} -230 -310 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} -230 -250 0 1 {name=l18 lab=drainp}
C {devices/lab_pin.sym} -230 -280 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -270 -280 0 0 {name=l20 lab=outp}
C {symbols/nfet.sym} -50 -280 0 0 {name=M6 model=nmos_lvt l=20n nfin=4 nf=1 comment="regeneration gain at low current"}
C {devices/lab_pin.sym} -30 -310 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} -30 -250 0 1 {name=l22 lab=drainn}
C {devices/lab_pin.sym} -30 -280 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -70 -280 0 0 {name=l24 lab=outn}
C {symbols/pfet.sym} -400 -200 0 0 {name=M7 model=pmos_lvt l=20n nfin=5 nf=1 comment="full reset with trim load"}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l25 lab=drainp}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l28 lab=clk}
C {symbols/pfet.sym} 100 -200 0 0 {name=M8 model=pmos_lvt l=20n nfin=5 nf=1 comment="full reset with trim load"}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l29 lab=drainn}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l32 lab=clk}
C {symbols/nfet.sym} -250 -140 0 0 {name=M9 model=nmos_lvt l=20n nfin=4 nf=2 comment="eight fins for 9 mV sigma offset"}
C {devices/lab_pin.sym} -230 -170 0 1 {name=l33 lab=drainp}
C {devices/lab_pin.sym} -230 -110 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} -230 -140 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -270 -140 0 0 {name=l36 lab=inp}
C {symbols/nfet.sym} -50 -140 0 0 {name=M10 model=nmos_lvt l=20n nfin=4 nf=2 comment="eight fins for 9 mV sigma offset"}
C {devices/lab_pin.sym} -30 -170 0 1 {name=l37 lab=drainn}
C {devices/lab_pin.sym} -30 -110 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} -30 -140 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -70 -140 0 0 {name=l40 lab=inn}
C {symbols/nfet.sym} -150 -40 0 0 {name=M11 model=nmos_lvt l=20n nfin=10 nf=1 comment="fast integration, small clock load"}
C {devices/lab_pin.sym} -130 -70 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} -130 -10 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} -130 -40 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -170 -40 0 0 {name=l44 lab=clk}
T {Wire loads} 300 -520 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 -420 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 380 -420 0 0 {name=C2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 380 -390 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 460 -420 0 0 {name=C3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l49 lab=drainp}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 540 -420 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 540 -450 0 0 {name=l51 lab=drainn}
C {devices/lab_pin.sym} 540 -390 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 620 -420 0 0 {name=C5 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l54 lab=vss}
T {Output latch} 300 -320 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 300 -240 0 0 {name=M12 model=pmos_lvt l=20n nfin=1 nf=1 comment="small load on StrongARM output"}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l55 lab=setb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l58 lab=outn}
C {symbols/nfet.sym} 300 -140 0 0 {name=M13 model=nmos_lvt l=20n nfin=1 nf=1 comment="small load on StrongARM output"}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l59 lab=setb}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l62 lab=outn}
C {symbols/pfet.sym} 420 -240 0 0 {name=M14 model=pmos_lvt l=20n nfin=1 nf=1 comment="small load on StrongARM output"}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l63 lab=resetb}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l66 lab=outp}
C {symbols/nfet.sym} 420 -140 0 0 {name=M15 model=nmos_lvt l=20n nfin=1 nf=1 comment="small load on StrongARM output"}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l67 lab=resetb}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l70 lab=outp}
C {symbols/pfet.sym} 560 -240 0 0 {name=M16 model=pmos_lvt l=20n nfin=4 nf=1 comment="drives deserialiser and wire"}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l74 lab=outn}
C {symbols/nfet.sym} 560 -140 0 0 {name=M17 model=nmos_lvt l=20n nfin=4 nf=1 comment="drives deserialiser and wire"}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l78 lab=resetb}
C {symbols/pfet.sym} 680 -240 0 0 {name=M18 model=pmos_lvt l=20n nfin=4 nf=1 comment="drives deserialiser and wire"}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l82 lab=outp}
C {symbols/nfet.sym} 680 -140 0 0 {name=M19 model=nmos_lvt l=20n nfin=4 nf=1 comment="drives deserialiser and wire"}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 700 -140 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l86 lab=setb}
C {symbols/pfet.sym} 800 -240 0 0 {name=M20 model=pmos_lvt l=20n nfin=1 nf=1 comment="weak keeper, overdriven by drivers"}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l87 lab=q}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l90 lab=qb}
C {symbols/nfet.sym} 800 -140 0 0 {name=M21 model=nmos_lvt l=20n nfin=1 nf=1 comment="weak keeper, overdriven by drivers"}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l94 lab=qb}
C {symbols/pfet.sym} 920 -240 0 0 {name=M22 model=pmos_lvt l=20n nfin=1 nf=1 comment="weak keeper, overdriven by drivers"}
C {devices/lab_pin.sym} 940 -210 0 1 {name=l95 lab=qb}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 940 -240 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l98 lab=q}
C {symbols/nfet.sym} 920 -140 0 0 {name=M23 model=nmos_lvt l=20n nfin=1 nf=1 comment="weak keeper, overdriven by drivers"}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 940 -140 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l102 lab=q}
C {devices/capa.sym} 1040 -240 0 0 {name=C6 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l103 lab=setb}
C {devices/lab_pin.sym} 1040 -210 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1120 -240 0 0 {name=C7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l105 lab=resetb}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1040 -120 0 0 {name=C8 value="\{2f*cscale\}" m=1 comment="output to deserialiser"}
C {devices/lab_pin.sym} 1040 -150 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1040 -90 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1120 -120 0 0 {name=C9 value="\{2f*cscale\}" m=1 comment="output to deserialiser"}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l110 lab=vss}
T {Offset trim} -400 80 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 180 0 0 {name=M24 model=pmos_lvt l=20n nfin=1 nf=1 comment="static sign, minimum size"}
C {devices/lab_pin.sym} -380 210 0 1 {name=l111 lab=trim5b}
C {devices/lab_pin.sym} -380 150 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} -380 180 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -420 180 0 0 {name=l114 lab=trim5}
C {symbols/nfet.sym} -400 280 0 0 {name=M25 model=nmos_lvt l=20n nfin=1 nf=1 comment="static sign, minimum size"}
C {devices/lab_pin.sym} -380 250 0 1 {name=l115 lab=trim5b}
C {devices/lab_pin.sym} -380 310 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} -380 280 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} -420 280 0 0 {name=l118 lab=trim5}
C {devices/capa.sym} -300 180 0 0 {name=C10 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -300 150 0 0 {name=l119 lab=trim5b}
C {devices/lab_pin.sym} -300 210 0 0 {name=l120 lab=vss}
C {devices/capa.sym} -150 180 0 0 {name=C11 value="\{0.4f*cscale\}" m=1 comment="one unit of trim"}
C {devices/lab_pin.sym} -150 150 0 0 {name=l121 lab=drainp}
C {devices/lab_pin.sym} -150 210 0 0 {name=l122 lab=trim0p}
C {symbols/nfet.sym} -70 240 0 0 {name=M26 model=nmos_lvt l=20n nfin=1 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} -50 210 0 1 {name=l123 lab=trim0p}
C {devices/lab_pin.sym} -50 270 0 1 {name=l124 lab=sign0p}
C {devices/lab_pin.sym} -50 240 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} -90 240 0 0 {name=l126 lab=trim0}
C {symbols/nfet.sym} -70 340 0 0 {name=M27 model=nmos_lvt l=20n nfin=1 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} -50 310 0 1 {name=l127 lab=sign0p}
C {devices/lab_pin.sym} -50 370 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} -50 340 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} -90 340 0 0 {name=l130 lab=trim5}
C {devices/capa.sym} 30 240 0 0 {name=C12 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 30 210 0 0 {name=l131 lab=trim0p}
C {devices/lab_pin.sym} 30 270 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 30 340 0 0 {name=C13 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 30 310 0 0 {name=l133 lab=sign0p}
C {devices/lab_pin.sym} 30 370 0 0 {name=l134 lab=vss}
C {devices/capa.sym} -150 520 0 0 {name=C14 value="\{0.4f*cscale\}" m=1 comment="one unit of trim"}
C {devices/lab_pin.sym} -150 490 0 0 {name=l135 lab=drainn}
C {devices/lab_pin.sym} -150 550 0 0 {name=l136 lab=trim0n}
C {symbols/nfet.sym} -70 580 0 0 {name=M28 model=nmos_lvt l=20n nfin=1 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} -50 550 0 1 {name=l137 lab=trim0n}
C {devices/lab_pin.sym} -50 610 0 1 {name=l138 lab=sign0n}
C {devices/lab_pin.sym} -50 580 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} -90 580 0 0 {name=l140 lab=trim0}
C {symbols/nfet.sym} -70 680 0 0 {name=M29 model=nmos_lvt l=20n nfin=1 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} -50 650 0 1 {name=l141 lab=sign0n}
C {devices/lab_pin.sym} -50 710 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} -50 680 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} -90 680 0 0 {name=l144 lab=trim5b}
C {devices/capa.sym} 30 580 0 0 {name=C15 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 30 550 0 0 {name=l145 lab=trim0n}
C {devices/lab_pin.sym} 30 610 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 30 680 0 0 {name=C16 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 30 650 0 0 {name=l147 lab=sign0n}
C {devices/lab_pin.sym} 30 710 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 110 180 0 0 {name=C17 value="\{0.8f*cscale\}" m=1 comment="2 units of trim"}
C {devices/lab_pin.sym} 110 150 0 0 {name=l149 lab=drainp}
C {devices/lab_pin.sym} 110 210 0 0 {name=l150 lab=trim1p}
C {symbols/nfet.sym} 190 240 0 0 {name=M30 model=nmos_lvt l=20n nfin=1 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 210 210 0 1 {name=l151 lab=trim1p}
C {devices/lab_pin.sym} 210 270 0 1 {name=l152 lab=sign1p}
C {devices/lab_pin.sym} 210 240 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 170 240 0 0 {name=l154 lab=trim1}
C {symbols/nfet.sym} 190 340 0 0 {name=M31 model=nmos_lvt l=20n nfin=1 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 210 310 0 1 {name=l155 lab=sign1p}
C {devices/lab_pin.sym} 210 370 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 210 340 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 170 340 0 0 {name=l158 lab=trim5}
C {devices/capa.sym} 290 240 0 0 {name=C18 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 290 210 0 0 {name=l159 lab=trim1p}
C {devices/lab_pin.sym} 290 270 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 290 340 0 0 {name=C19 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 290 310 0 0 {name=l161 lab=sign1p}
C {devices/lab_pin.sym} 290 370 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 110 520 0 0 {name=C20 value="\{0.8f*cscale\}" m=1 comment="2 units of trim"}
C {devices/lab_pin.sym} 110 490 0 0 {name=l163 lab=drainn}
C {devices/lab_pin.sym} 110 550 0 0 {name=l164 lab=trim1n}
C {symbols/nfet.sym} 190 580 0 0 {name=M32 model=nmos_lvt l=20n nfin=1 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 210 550 0 1 {name=l165 lab=trim1n}
C {devices/lab_pin.sym} 210 610 0 1 {name=l166 lab=sign1n}
C {devices/lab_pin.sym} 210 580 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 170 580 0 0 {name=l168 lab=trim1}
C {symbols/nfet.sym} 190 680 0 0 {name=M33 model=nmos_lvt l=20n nfin=1 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 210 650 0 1 {name=l169 lab=sign1n}
C {devices/lab_pin.sym} 210 710 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 210 680 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 170 680 0 0 {name=l172 lab=trim5b}
C {devices/capa.sym} 290 580 0 0 {name=C21 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 290 550 0 0 {name=l173 lab=trim1n}
C {devices/lab_pin.sym} 290 610 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 290 680 0 0 {name=C22 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 290 650 0 0 {name=l175 lab=sign1n}
C {devices/lab_pin.sym} 290 710 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 370 180 0 0 {name=C23 value="\{1.6f*cscale\}" m=1 comment="4 units of trim"}
C {devices/lab_pin.sym} 370 150 0 0 {name=l177 lab=drainp}
C {devices/lab_pin.sym} 370 210 0 0 {name=l178 lab=trim2p}
C {symbols/nfet.sym} 450 240 0 0 {name=M34 model=nmos_lvt l=20n nfin=2 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 470 210 0 1 {name=l179 lab=trim2p}
C {devices/lab_pin.sym} 470 270 0 1 {name=l180 lab=sign2p}
C {devices/lab_pin.sym} 470 240 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 430 240 0 0 {name=l182 lab=trim2}
C {symbols/nfet.sym} 450 340 0 0 {name=M35 model=nmos_lvt l=20n nfin=2 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 470 310 0 1 {name=l183 lab=sign2p}
C {devices/lab_pin.sym} 470 370 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 470 340 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 430 340 0 0 {name=l186 lab=trim5}
C {devices/capa.sym} 550 240 0 0 {name=C24 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 550 210 0 0 {name=l187 lab=trim2p}
C {devices/lab_pin.sym} 550 270 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 550 340 0 0 {name=C25 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 550 310 0 0 {name=l189 lab=sign2p}
C {devices/lab_pin.sym} 550 370 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 370 520 0 0 {name=C26 value="\{1.6f*cscale\}" m=1 comment="4 units of trim"}
C {devices/lab_pin.sym} 370 490 0 0 {name=l191 lab=drainn}
C {devices/lab_pin.sym} 370 550 0 0 {name=l192 lab=trim2n}
C {symbols/nfet.sym} 450 580 0 0 {name=M36 model=nmos_lvt l=20n nfin=2 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 470 550 0 1 {name=l193 lab=trim2n}
C {devices/lab_pin.sym} 470 610 0 1 {name=l194 lab=sign2n}
C {devices/lab_pin.sym} 470 580 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 430 580 0 0 {name=l196 lab=trim2}
C {symbols/nfet.sym} 450 680 0 0 {name=M37 model=nmos_lvt l=20n nfin=2 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 470 650 0 1 {name=l197 lab=sign2n}
C {devices/lab_pin.sym} 470 710 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 470 680 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 430 680 0 0 {name=l200 lab=trim5b}
C {devices/capa.sym} 550 580 0 0 {name=C27 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 550 550 0 0 {name=l201 lab=trim2n}
C {devices/lab_pin.sym} 550 610 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 550 680 0 0 {name=C28 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 550 650 0 0 {name=l203 lab=sign2n}
C {devices/lab_pin.sym} 550 710 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 630 180 0 0 {name=C29 value="\{3.2f*cscale\}" m=1 comment="8 units of trim"}
C {devices/lab_pin.sym} 630 150 0 0 {name=l205 lab=drainp}
C {devices/lab_pin.sym} 630 210 0 0 {name=l206 lab=trim3p}
C {symbols/nfet.sym} 710 240 0 0 {name=M38 model=nmos_lvt l=20n nfin=3 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 730 210 0 1 {name=l207 lab=trim3p}
C {devices/lab_pin.sym} 730 270 0 1 {name=l208 lab=sign3p}
C {devices/lab_pin.sym} 730 240 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 690 240 0 0 {name=l210 lab=trim3}
C {symbols/nfet.sym} 710 340 0 0 {name=M39 model=nmos_lvt l=20n nfin=3 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 730 310 0 1 {name=l211 lab=sign3p}
C {devices/lab_pin.sym} 730 370 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 730 340 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 690 340 0 0 {name=l214 lab=trim5}
C {devices/capa.sym} 810 240 0 0 {name=C30 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 810 210 0 0 {name=l215 lab=trim3p}
C {devices/lab_pin.sym} 810 270 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 810 340 0 0 {name=C31 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 810 310 0 0 {name=l217 lab=sign3p}
C {devices/lab_pin.sym} 810 370 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 630 520 0 0 {name=C32 value="\{3.2f*cscale\}" m=1 comment="8 units of trim"}
C {devices/lab_pin.sym} 630 490 0 0 {name=l219 lab=drainn}
C {devices/lab_pin.sym} 630 550 0 0 {name=l220 lab=trim3n}
C {symbols/nfet.sym} 710 580 0 0 {name=M40 model=nmos_lvt l=20n nfin=3 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 730 550 0 1 {name=l221 lab=trim3n}
C {devices/lab_pin.sym} 730 610 0 1 {name=l222 lab=sign3n}
C {devices/lab_pin.sym} 730 580 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 690 580 0 0 {name=l224 lab=trim3}
C {symbols/nfet.sym} 710 680 0 0 {name=M41 model=nmos_lvt l=20n nfin=3 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 730 650 0 1 {name=l225 lab=sign3n}
C {devices/lab_pin.sym} 730 710 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 730 680 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 690 680 0 0 {name=l228 lab=trim5b}
C {devices/capa.sym} 810 580 0 0 {name=C33 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 810 550 0 0 {name=l229 lab=trim3n}
C {devices/lab_pin.sym} 810 610 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 810 680 0 0 {name=C34 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 810 650 0 0 {name=l231 lab=sign3n}
C {devices/lab_pin.sym} 810 710 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 890 180 0 0 {name=C35 value="\{6.4f*cscale\}" m=1 comment="16 units of trim"}
C {devices/lab_pin.sym} 890 150 0 0 {name=l233 lab=drainp}
C {devices/lab_pin.sym} 890 210 0 0 {name=l234 lab=trim4p}
C {symbols/nfet.sym} 970 240 0 0 {name=M42 model=nmos_lvt l=20n nfin=6 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 990 210 0 1 {name=l235 lab=trim4p}
C {devices/lab_pin.sym} 990 270 0 1 {name=l236 lab=sign4p}
C {devices/lab_pin.sym} 990 240 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 950 240 0 0 {name=l238 lab=trim4}
C {symbols/nfet.sym} 970 340 0 0 {name=M43 model=nmos_lvt l=20n nfin=6 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 990 310 0 1 {name=l239 lab=sign4p}
C {devices/lab_pin.sym} 990 370 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 990 340 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 950 340 0 0 {name=l242 lab=trim5}
C {devices/capa.sym} 1070 240 0 0 {name=C36 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1070 210 0 0 {name=l243 lab=trim4p}
C {devices/lab_pin.sym} 1070 270 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1070 340 0 0 {name=C37 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1070 310 0 0 {name=l245 lab=sign4p}
C {devices/lab_pin.sym} 1070 370 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 890 520 0 0 {name=C38 value="\{6.4f*cscale\}" m=1 comment="16 units of trim"}
C {devices/lab_pin.sym} 890 490 0 0 {name=l247 lab=drainn}
C {devices/lab_pin.sym} 890 550 0 0 {name=l248 lab=trim4n}
C {symbols/nfet.sym} 970 580 0 0 {name=M44 model=nmos_lvt l=20n nfin=6 nf=1 comment="switch scaled with bit weight"}
C {devices/lab_pin.sym} 990 550 0 1 {name=l249 lab=trim4n}
C {devices/lab_pin.sym} 990 610 0 1 {name=l250 lab=sign4n}
C {devices/lab_pin.sym} 990 580 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 950 580 0 0 {name=l252 lab=trim4}
C {symbols/nfet.sym} 970 680 0 0 {name=M45 model=nmos_lvt l=20n nfin=6 nf=1 comment="sign select scaled with bit"}
C {devices/lab_pin.sym} 990 650 0 1 {name=l253 lab=sign4n}
C {devices/lab_pin.sym} 990 710 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 990 680 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 950 680 0 0 {name=l256 lab=trim5b}
C {devices/capa.sym} 1070 580 0 0 {name=C39 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1070 550 0 0 {name=l257 lab=trim4n}
C {devices/lab_pin.sym} 1070 610 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1070 680 0 0 {name=C40 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 1070 650 0 0 {name=l259 lab=sign4n}
C {devices/lab_pin.sym} 1070 710 0 0 {name=l260 lab=vss}
