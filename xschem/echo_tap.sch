v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=even}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=odd}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=ck}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=mute}
C {devices/iopin.sym} -600 -480 0 0 {name=p7 lab=tap4}
C {devices/iopin.sym} -600 -460 0 0 {name=p8 lab=tap3}
C {devices/iopin.sym} -600 -440 0 0 {name=p9 lab=tap2}
C {devices/iopin.sym} -600 -420 0 0 {name=p10 lab=tap1}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=tap0}
C {devices/iopin.sym} -600 -380 0 0 {name=p12 lab=outp}
C {devices/iopin.sym} -600 -360 0 0 {name=p13 lab=outn}
C {devices/iopin.sym} -600 -340 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p15 lab=vss}
T {latch clocks} -400 -660 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -400 -600 0 0 {name=MCP model=pmos_lvt l=20n nfin=2 nf=1 comment="delays the latch clock past the current switch"}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l2 lab=ckb}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l3 lab=lck}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l4 lab=vdd}
C {symbols/nfet.sym} -400 -500 0 0 {name=MCN model=nmos_lvt l=20n nfin=1 nf=1 comment="delays the latch clock past the current switch"}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l5 lab=lck}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} -400 -400 0 0 {name=MCBP model=pmos_lvt l=20n nfin=2 nf=1 comment="delays the latch clock past the current switch"}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l11 lab=lckb}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l12 lab=vdd}
C {symbols/nfet.sym} -400 -300 0 0 {name=MCBN model=nmos_lvt l=20n nfin=1 nf=1 comment="delays the latch clock past the current switch"}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l13 lab=lckb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l16 lab=vss}
T {retiming latches} 100 -660 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 -600 0 0 {name=ME1PA model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l18 lab=even}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l19 lab=E1_up}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l20 lab=vdd}
C {symbols/pfet.sym} 100 -500 0 0 {name=ME1PC model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l21 lab=E1_up}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l22 lab=lckb}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l23 lab=e1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l24 lab=vdd}
C {symbols/nfet.sym} 100 -400 0 0 {name=ME1NC model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l25 lab=e1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l26 lab=lck}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l27 lab=E1_down}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l28 lab=vss}
C {symbols/nfet.sym} 100 -300 0 0 {name=ME1NA model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l29 lab=E1_down}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l30 lab=even}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l32 lab=vss}
C {symbols/pfet.sym} 100 -200 0 0 {name=ME2PA model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 lab=e1}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l35 lab=E2_up}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l36 lab=vdd}
C {symbols/pfet.sym} 100 -100 0 0 {name=ME2PC model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l37 lab=E2_up}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l38 lab=lck}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l39 lab=e2}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l40 lab=vdd}
C {symbols/nfet.sym} 100 0 0 0 {name=ME2NC model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l41 lab=e2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l42 lab=lckb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l43 lab=E2_down}
C {devices/lab_pin.sym} 120 0 0 1 {name=l44 lab=vss}
C {symbols/nfet.sym} 100 100 0 0 {name=ME2NA model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 70 0 1 {name=l45 lab=E2_down}
C {devices/lab_pin.sym} 80 100 0 0 {name=l46 lab=e1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l48 lab=vss}
C {symbols/pfet.sym} 100 200 0 0 {name=ME3PA model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l50 lab=e2}
C {devices/lab_pin.sym} 120 230 0 1 {name=l51 lab=E3_up}
C {devices/lab_pin.sym} 120 200 0 1 {name=l52 lab=vdd}
C {symbols/pfet.sym} 100 300 0 0 {name=ME3PC model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 270 0 1 {name=l53 lab=E3_up}
C {devices/lab_pin.sym} 80 300 0 0 {name=l54 lab=lckb}
C {devices/lab_pin.sym} 120 330 0 1 {name=l55 lab=e3}
C {devices/lab_pin.sym} 120 300 0 1 {name=l56 lab=vdd}
C {symbols/nfet.sym} 100 400 0 0 {name=ME3NC model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 370 0 1 {name=l57 lab=e3}
C {devices/lab_pin.sym} 80 400 0 0 {name=l58 lab=lck}
C {devices/lab_pin.sym} 120 430 0 1 {name=l59 lab=E3_down}
C {devices/lab_pin.sym} 120 400 0 1 {name=l60 lab=vss}
C {symbols/nfet.sym} 100 500 0 0 {name=ME3NA model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 470 0 1 {name=l61 lab=E3_down}
C {devices/lab_pin.sym} 80 500 0 0 {name=l62 lab=e2}
C {devices/lab_pin.sym} 120 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l64 lab=vss}
C {symbols/pfet.sym} 100 600 0 0 {name=ME4PA model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l66 lab=e3}
C {devices/lab_pin.sym} 120 630 0 1 {name=l67 lab=E4_up}
C {devices/lab_pin.sym} 120 600 0 1 {name=l68 lab=vdd}
C {symbols/pfet.sym} 100 700 0 0 {name=ME4PC model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 670 0 1 {name=l69 lab=E4_up}
C {devices/lab_pin.sym} 80 700 0 0 {name=l70 lab=lck}
C {devices/lab_pin.sym} 120 730 0 1 {name=l71 lab=e4}
C {devices/lab_pin.sym} 120 700 0 1 {name=l72 lab=vdd}
C {symbols/nfet.sym} 100 800 0 0 {name=ME4NC model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 770 0 1 {name=l73 lab=e4}
C {devices/lab_pin.sym} 80 800 0 0 {name=l74 lab=lckb}
C {devices/lab_pin.sym} 120 830 0 1 {name=l75 lab=E4_down}
C {devices/lab_pin.sym} 120 800 0 1 {name=l76 lab=vss}
C {symbols/nfet.sym} 100 900 0 0 {name=ME4NA model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 120 870 0 1 {name=l77 lab=E4_down}
C {devices/lab_pin.sym} 80 900 0 0 {name=l78 lab=e3}
C {devices/lab_pin.sym} 120 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 120 900 0 1 {name=l80 lab=vss}
C {symbols/pfet.sym} 100 1000 0 0 {name=MO1PA model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 970 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l82 lab=odd}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l83 lab=O1_up}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l84 lab=vdd}
C {symbols/pfet.sym} 100 1100 0 0 {name=MO1PC model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l85 lab=O1_up}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l86 lab=lckb}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l87 lab=o1}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l88 lab=vdd}
C {symbols/nfet.sym} 100 1200 0 0 {name=MO1NC model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l89 lab=o1}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l90 lab=lck}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l91 lab=O1_down}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l92 lab=vss}
C {symbols/nfet.sym} 100 1300 0 0 {name=MO1NA model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l93 lab=O1_down}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l94 lab=odd}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l96 lab=vss}
C {symbols/pfet.sym} 100 1400 0 0 {name=MO2PA model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l98 lab=o1}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l99 lab=O2_up}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l100 lab=vdd}
C {symbols/pfet.sym} 100 1500 0 0 {name=MO2PC model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l101 lab=O2_up}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l102 lab=lck}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l103 lab=o2}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l104 lab=vdd}
C {symbols/nfet.sym} 100 1600 0 0 {name=MO2NC model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l105 lab=o2}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l106 lab=lckb}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l107 lab=O2_down}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l108 lab=vss}
C {symbols/nfet.sym} 100 1700 0 0 {name=MO2NA model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l109 lab=O2_down}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l110 lab=o1}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l112 lab=vss}
C {symbols/pfet.sym} 340 -600 0 0 {name=MO3PA model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 360 -630 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l114 lab=o2}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l115 lab=O3_up}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l116 lab=vdd}
C {symbols/pfet.sym} 340 -500 0 0 {name=MO3PC model=pmos_lvt l=20n nfin=2 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 360 -530 0 1 {name=l117 lab=O3_up}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l118 lab=lckb}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l119 lab=o3}
C {devices/lab_pin.sym} 360 -500 0 1 {name=l120 lab=vdd}
C {symbols/nfet.sym} 340 -400 0 0 {name=MO3NC model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l121 lab=o3}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l122 lab=lck}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l123 lab=O3_down}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l124 lab=vss}
C {symbols/nfet.sym} 340 -300 0 0 {name=MO3NA model=nmos_lvt l=20n nfin=1 nf=1 comment="clocked inverter, holds its node for half a clock"}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l125 lab=O3_down}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l126 lab=o2}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l128 lab=vss}
C {symbols/pfet.sym} 340 -200 0 0 {name=MO4PA model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l130 lab=o3}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l131 lab=O4_up}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l132 lab=vdd}
C {symbols/pfet.sym} 340 -100 0 0 {name=MO4PC model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l133 lab=O4_up}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l134 lab=lck}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l135 lab=o4}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l136 lab=vdd}
C {symbols/nfet.sym} 340 0 0 0 {name=MO4NC model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l137 lab=o4}
C {devices/lab_pin.sym} 320 0 0 0 {name=l138 lab=lckb}
C {devices/lab_pin.sym} 360 30 0 1 {name=l139 lab=O4_down}
C {devices/lab_pin.sym} 360 0 0 1 {name=l140 lab=vss}
C {symbols/nfet.sym} 340 100 0 0 {name=MO4NA model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 70 0 1 {name=l141 lab=O4_down}
C {devices/lab_pin.sym} 320 100 0 0 {name=l142 lab=o3}
C {devices/lab_pin.sym} 360 130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 360 100 0 1 {name=l144 lab=vss}
C {symbols/pfet.sym} 340 200 0 0 {name=MO5PA model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 170 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l146 lab=o4}
C {devices/lab_pin.sym} 360 230 0 1 {name=l147 lab=O5_up}
C {devices/lab_pin.sym} 360 200 0 1 {name=l148 lab=vdd}
C {symbols/pfet.sym} 340 300 0 0 {name=MO5PC model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 270 0 1 {name=l149 lab=O5_up}
C {devices/lab_pin.sym} 320 300 0 0 {name=l150 lab=lckb}
C {devices/lab_pin.sym} 360 330 0 1 {name=l151 lab=o5}
C {devices/lab_pin.sym} 360 300 0 1 {name=l152 lab=vdd}
C {symbols/nfet.sym} 340 400 0 0 {name=MO5NC model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 370 0 1 {name=l153 lab=o5}
C {devices/lab_pin.sym} 320 400 0 0 {name=l154 lab=lck}
C {devices/lab_pin.sym} 360 430 0 1 {name=l155 lab=O5_down}
C {devices/lab_pin.sym} 360 400 0 1 {name=l156 lab=vss}
C {symbols/nfet.sym} 340 500 0 0 {name=MO5NA model=nmos_lvt l=20n nfin=2 nf=1 comment="drives the wire to the current switches"}
C {devices/lab_pin.sym} 360 470 0 1 {name=l157 lab=O5_down}
C {devices/lab_pin.sym} 320 500 0 0 {name=l158 lab=o4}
C {devices/lab_pin.sym} 360 530 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 360 500 0 1 {name=l160 lab=vss}
T {current switches} 600 -660 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 600 -600 0 0 {name=MKPA model=nmos_lvt l=20n nfin=4 nf=1 comment="passes the tail in phase A, 0.1 V drop"}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l161 lab=srcpa}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l162 lab=ck}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l163 lab=tailp}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l164 lab=vss}
C {symbols/nfet.sym} 600 -500 0 0 {name=MKPB model=nmos_lvt l=20n nfin=4 nf=1 comment="passes the tail in phase B, 0.1 V drop"}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l165 lab=srcpb}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l166 lab=ckb}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l167 lab=tailp}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l168 lab=vss}
C {symbols/nfet.sym} 600 -400 0 0 {name=MDPA1 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l169 lab=outp}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l170 lab=o4}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l171 lab=srcpa}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l172 lab=vss}
C {symbols/nfet.sym} 600 -300 0 0 {name=MDPA2 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l173 lab=outn}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l174 lab=e4}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l175 lab=srcpa}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l176 lab=vss}
C {symbols/nfet.sym} 600 -200 0 0 {name=MRPA1 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l177 lab=outp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l178 lab=vref}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l179 lab=srcpa}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l180 lab=vss}
C {symbols/nfet.sym} 600 -100 0 0 {name=MRPA2 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l181 lab=outn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l182 lab=vref}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l183 lab=srcpa}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l184 lab=vss}
C {symbols/nfet.sym} 600 0 0 0 {name=MDPB1 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l185 lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l186 lab=e3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l187 lab=srcpb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l188 lab=vss}
C {symbols/nfet.sym} 600 100 0 0 {name=MDPB2 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 70 0 1 {name=l189 lab=outp}
C {devices/lab_pin.sym} 580 100 0 0 {name=l190 lab=o5}
C {devices/lab_pin.sym} 620 130 0 1 {name=l191 lab=srcpb}
C {devices/lab_pin.sym} 620 100 0 1 {name=l192 lab=vss}
C {symbols/nfet.sym} 600 200 0 0 {name=MRPB1 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l193 lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l194 lab=vref}
C {devices/lab_pin.sym} 620 230 0 1 {name=l195 lab=srcpb}
C {devices/lab_pin.sym} 620 200 0 1 {name=l196 lab=vss}
C {symbols/nfet.sym} 600 300 0 0 {name=MRPB2 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 270 0 1 {name=l197 lab=outn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l198 lab=vref}
C {devices/lab_pin.sym} 620 330 0 1 {name=l199 lab=srcpb}
C {devices/lab_pin.sym} 620 300 0 1 {name=l200 lab=vss}
C {symbols/nfet.sym} 600 400 0 0 {name=MKNA model=nmos_lvt l=20n nfin=4 nf=1 comment="passes the tail in phase A, 0.1 V drop"}
C {devices/lab_pin.sym} 620 370 0 1 {name=l201 lab=srcna}
C {devices/lab_pin.sym} 580 400 0 0 {name=l202 lab=ck}
C {devices/lab_pin.sym} 620 430 0 1 {name=l203 lab=tailn}
C {devices/lab_pin.sym} 620 400 0 1 {name=l204 lab=vss}
C {symbols/nfet.sym} 600 500 0 0 {name=MKNB model=nmos_lvt l=20n nfin=4 nf=1 comment="passes the tail in phase B, 0.1 V drop"}
C {devices/lab_pin.sym} 620 470 0 1 {name=l205 lab=srcnb}
C {devices/lab_pin.sym} 580 500 0 0 {name=l206 lab=ckb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l207 lab=tailn}
C {devices/lab_pin.sym} 620 500 0 1 {name=l208 lab=vss}
C {symbols/nfet.sym} 600 600 0 0 {name=MDNA1 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 570 0 1 {name=l209 lab=outn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l210 lab=o4}
C {devices/lab_pin.sym} 620 630 0 1 {name=l211 lab=srcna}
C {devices/lab_pin.sym} 620 600 0 1 {name=l212 lab=vss}
C {symbols/nfet.sym} 600 700 0 0 {name=MDNA2 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 670 0 1 {name=l213 lab=outp}
C {devices/lab_pin.sym} 580 700 0 0 {name=l214 lab=e4}
C {devices/lab_pin.sym} 620 730 0 1 {name=l215 lab=srcna}
C {devices/lab_pin.sym} 620 700 0 1 {name=l216 lab=vss}
C {symbols/nfet.sym} 600 800 0 0 {name=MRNA1 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 770 0 1 {name=l217 lab=outp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l218 lab=vref}
C {devices/lab_pin.sym} 620 830 0 1 {name=l219 lab=srcna}
C {devices/lab_pin.sym} 620 800 0 1 {name=l220 lab=vss}
C {symbols/nfet.sym} 600 900 0 0 {name=MRNA2 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 870 0 1 {name=l221 lab=outn}
C {devices/lab_pin.sym} 580 900 0 0 {name=l222 lab=vref}
C {devices/lab_pin.sym} 620 930 0 1 {name=l223 lab=srcna}
C {devices/lab_pin.sym} 620 900 0 1 {name=l224 lab=vss}
C {symbols/nfet.sym} 600 1000 0 0 {name=MDNB1 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 970 0 1 {name=l225 lab=outp}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l226 lab=e3}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l227 lab=srcnb}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l228 lab=vss}
C {symbols/nfet.sym} 600 1100 0 0 {name=MDNB2 model=nmos_lvt l=20n nfin=4 nf=1 comment="steers the tail with 0.1 V across it at the summing output's level"}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l229 lab=outn}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l230 lab=o5}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l231 lab=srcnb}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l232 lab=vss}
C {symbols/nfet.sym} 600 1200 0 0 {name=MRNB1 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l233 lab=outp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l234 lab=vref}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l235 lab=srcnb}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l236 lab=vss}
C {symbols/nfet.sym} 600 1300 0 0 {name=MRNB2 model=nmos_lvt l=20n nfin=2 nf=1 comment="takes the tail half to each side when both bits are low"}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l237 lab=outn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l238 lab=vref}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l239 lab=srcnb}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l240 lab=vss}
T {code-weighted tail} 1100 -660 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 1100 -600 0 0 {name=MS0 model=nmos_lvt l=20n nfin=1 nf=1 comment="1 unit of the mirror"}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l241 lab=cell0}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l242 lab=bias}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l244 lab=vss}
C {symbols/nfet.sym} 1100 -500 0 0 {name=MW0 model=nmos_lvt l=20n nfin=1 nf=1 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l245 lab=tailp}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l246 lab=tap0}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l247 lab=cell0}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l248 lab=vss}
C {symbols/nfet.sym} 1100 -400 0 0 {name=MV0 model=nmos_lvt l=20n nfin=1 nf=1 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l249 lab=tailn}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l250 lab=tapb0}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l251 lab=cell0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l252 lab=vss}
C {symbols/nfet.sym} 1100 -300 0 0 {name=MS1 model=nmos_lvt l=20n nfin=1 nf=2 comment="2 units of the mirror"}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l253 lab=cell1}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l254 lab=bias}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l256 lab=vss}
C {symbols/nfet.sym} 1100 -200 0 0 {name=MW1 model=nmos_lvt l=20n nfin=1 nf=2 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l257 lab=tailp}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l258 lab=tap1}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l259 lab=cell1}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l260 lab=vss}
C {symbols/nfet.sym} 1100 -100 0 0 {name=MV1 model=nmos_lvt l=20n nfin=1 nf=2 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l261 lab=tailn}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l262 lab=tapb1}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l263 lab=cell1}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l264 lab=vss}
C {symbols/nfet.sym} 1100 0 0 0 {name=MS2 model=nmos_lvt l=20n nfin=1 nf=4 comment="4 units of the mirror"}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l265 lab=cell2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l266 lab=bias}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l268 lab=vss}
C {symbols/nfet.sym} 1100 100 0 0 {name=MW2 model=nmos_lvt l=20n nfin=1 nf=4 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l269 lab=tailp}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l270 lab=tap2}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l271 lab=cell2}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l272 lab=vss}
C {symbols/nfet.sym} 1100 200 0 0 {name=MV2 model=nmos_lvt l=20n nfin=1 nf=4 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l273 lab=tailn}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l274 lab=tapb2}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l275 lab=cell2}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l276 lab=vss}
C {symbols/nfet.sym} 1100 300 0 0 {name=MS3 model=nmos_lvt l=20n nfin=1 nf=8 comment="8 units of the mirror"}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l277 lab=cell3}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l278 lab=bias}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l280 lab=vss}
C {symbols/nfet.sym} 1100 400 0 0 {name=MW3 model=nmos_lvt l=20n nfin=1 nf=8 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l281 lab=tailp}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l282 lab=tap3}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l283 lab=cell3}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l284 lab=vss}
C {symbols/nfet.sym} 1100 500 0 0 {name=MV3 model=nmos_lvt l=20n nfin=1 nf=8 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l285 lab=tailn}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l286 lab=tapb3}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l287 lab=cell3}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l288 lab=vss}
C {symbols/nfet.sym} 1100 600 0 0 {name=MS4 model=nmos_lvt l=20n nfin=1 nf=16 comment="16 units of the mirror"}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l289 lab=cell4}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l290 lab=bias}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l292 lab=vss}
C {symbols/nfet.sym} 1100 700 0 0 {name=MW4 model=nmos_lvt l=20n nfin=1 nf=16 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l293 lab=tailn}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l294 lab=tap4}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l295 lab=cell4}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l296 lab=vss}
C {symbols/nfet.sym} 1100 800 0 0 {name=MV4 model=nmos_lvt l=20n nfin=1 nf=16 comment="steering switch, a finger a unit for equal drops"}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l297 lab=tailp}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l298 lab=tapb4}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l299 lab=cell4}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l300 lab=vss}
C {symbols/nfet.sym} 1100 900 0 0 {name=MS5 model=nmos_lvt l=20n nfin=1 nf=1 comment="one unit to tailn, so code 0 gives no tap"}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l301 lab=cell5}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l302 lab=bias}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l304 lab=vss}
C {symbols/nfet.sym} 1100 1000 0 0 {name=MW5 model=nmos_lvt l=20n nfin=1 nf=1 comment="matches the drop of the steering switches"}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l305 lab=tailn}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l307 lab=cell5}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l308 lab=vss}
T {code inverters} 1600 -660 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1600 -600 0 0 {name=MIP0 model=pmos_lvt l=20n nfin=2 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l310 lab=tap0}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l311 lab=tapb0}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l312 lab=vdd}
C {symbols/nfet.sym} 1600 -500 0 0 {name=MIN0 model=nmos_lvt l=20n nfin=1 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l313 lab=tapb0}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l314 lab=tap0}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l316 lab=vss}
C {symbols/pfet.sym} 1600 -400 0 0 {name=MIP1 model=pmos_lvt l=20n nfin=2 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l318 lab=tap1}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l319 lab=tapb1}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l320 lab=vdd}
C {symbols/nfet.sym} 1600 -300 0 0 {name=MIN1 model=nmos_lvt l=20n nfin=1 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l321 lab=tapb1}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l322 lab=tap1}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l324 lab=vss}
C {symbols/pfet.sym} 1600 -200 0 0 {name=MIP2 model=pmos_lvt l=20n nfin=2 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l326 lab=tap2}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l327 lab=tapb2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l328 lab=vdd}
C {symbols/nfet.sym} 1600 -100 0 0 {name=MIN2 model=nmos_lvt l=20n nfin=1 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l329 lab=tapb2}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l330 lab=tap2}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l332 lab=vss}
C {symbols/pfet.sym} 1600 0 0 0 {name=MIP3 model=pmos_lvt l=20n nfin=2 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l334 lab=tap3}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l335 lab=tapb3}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l336 lab=vdd}
C {symbols/nfet.sym} 1600 100 0 0 {name=MIN3 model=nmos_lvt l=20n nfin=1 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l337 lab=tapb3}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l338 lab=tap3}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l340 lab=vss}
C {symbols/pfet.sym} 1600 200 0 0 {name=MIP4 model=pmos_lvt l=20n nfin=2 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l342 lab=tap4}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l343 lab=tapb4}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l344 lab=vdd}
C {symbols/nfet.sym} 1600 300 0 0 {name=MIN4 model=nmos_lvt l=20n nfin=1 nf=1 comment="code inverter"}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l345 lab=tapb4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l346 lab=tap4}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l348 lab=vss}
T {bias and enable} 2100 -660 0 0 0.3 0.3 {}
C {devices/res.sym} 2100 -600 0 0 {name=R1 value="\{35000*rscale\}" m=1 comment="sets the unit, so the step follows the summing load as a resistor ratio"}
C {devices/lab_pin.sym} 2100 -630 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 2100 -570 0 0 {name=l350 lab=bias}
C {symbols/nfet.sym} 2100 -500 0 0 {name=MB model=nmos_lvt l=20n nfin=1 nf=4 comment="mirror reference, 4 units"}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l351 lab=bias}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l352 lab=bias}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l353 lab=vss}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l354 lab=vss}
C {devices/capa.sym} 2100 -400 0 0 {name=C1 value="\{10f*cscale\}" m=1 comment="holds the mirror against gate kick"}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l355 lab=bias}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l356 lab=vss}
C {symbols/nfet.sym} 2100 -300 0 0 {name=MOFF model=nmos_lvt l=20n nfin=1 nf=1 comment="turns the tap off when disabled"}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l357 lab=bias}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l358 lab=enb}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l360 lab=vss}
C {symbols/nfet.sym} 2100 -200 0 0 {name=MMUTE model=nmos_lvt l=20n nfin=1 nf=1 comment="turns the tap off while the driver is muted"}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l361 lab=bias}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l362 lab=mute}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l364 lab=vss}
C {symbols/pfet.sym} 2100 -100 0 0 {name=MEP model=pmos_lvt l=20n nfin=2 nf=1 comment="enable inverter"}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l366 lab=en}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l367 lab=enb}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l368 lab=vdd}
C {symbols/nfet.sym} 2100 0 0 0 {name=MEN model=nmos_lvt l=20n nfin=1 nf=1 comment="enable inverter"}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l369 lab=enb}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l370 lab=en}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l372 lab=vss}
C {devices/res.sym} 2100 100 0 0 {name=R2 value="\{20000*rscale\}" m=1 comment="reference gate 0.2 V under a high bit"}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l374 lab=vref}
C {devices/res.sym} 2100 200 0 0 {name=R3 value="\{60000*rscale\}" m=1 comment="keeps the tail sources out of triode with both bits low"}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l375 lab=vref}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l376 lab=vss}
T {wire loads} 2600 -660 0 0 0.3 0.3 {}
C {devices/capa.sym} 2600 -600 0 0 {name=CW1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=l377 lab=lck}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 2600 -500 0 0 {name=CW2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=l379 lab=lckb}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 2600 -400 0 0 {name=CW3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=l381 lab=e1}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 2600 -300 0 0 {name=CW4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l383 lab=e2}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 2600 -200 0 0 {name=CW5 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l385 lab=o1}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 2600 -100 0 0 {name=CW6 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l387 lab=o2}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=CW7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l389 lab=o3}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l390 lab=vss}
C {devices/capa.sym} 2600 100 0 0 {name=CW8 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l391 lab=tailp}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l392 lab=vss}
C {devices/capa.sym} 2600 200 0 0 {name=CW9 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l393 lab=tailn}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 2600 300 0 0 {name=CW10 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l395 lab=bias}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 2600 400 0 0 {name=CW11 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l397 lab=enb}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 2600 500 0 0 {name=CW12 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l399 lab=vref}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 2600 600 0 0 {name=CW13 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l401 lab=cell0}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 2600 700 0 0 {name=CW14 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l403 lab=cell1}
C {devices/lab_pin.sym} 2600 730 0 0 {name=l404 lab=vss}
C {devices/capa.sym} 2600 800 0 0 {name=CW15 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 770 0 0 {name=l405 lab=cell2}
C {devices/lab_pin.sym} 2600 830 0 0 {name=l406 lab=vss}
C {devices/capa.sym} 2600 900 0 0 {name=CW16 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l407 lab=cell3}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l408 lab=vss}
C {devices/capa.sym} 2600 1000 0 0 {name=CW17 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 970 0 0 {name=l409 lab=cell4}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l410 lab=vss}
C {devices/capa.sym} 2600 1100 0 0 {name=CW18 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1070 0 0 {name=l411 lab=cell5}
C {devices/lab_pin.sym} 2600 1130 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=CW19 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l413 lab=tapb0}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 2600 1300 0 0 {name=CW20 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1270 0 0 {name=l415 lab=tapb1}
C {devices/lab_pin.sym} 2600 1330 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 2600 1400 0 0 {name=CW21 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1370 0 0 {name=l417 lab=tapb2}
C {devices/lab_pin.sym} 2600 1430 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 2600 1500 0 0 {name=CW22 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l419 lab=tapb3}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 2600 1600 0 0 {name=CW23 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l421 lab=tapb4}
C {devices/lab_pin.sym} 2600 1630 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 2600 1700 0 0 {name=CW24 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2600 1670 0 0 {name=l423 lab=E1_up}
C {devices/lab_pin.sym} 2600 1730 0 0 {name=l424 lab=vss}
C {devices/capa.sym} 2840 -600 0 0 {name=CW25 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -630 0 0 {name=l425 lab=E1_down}
C {devices/lab_pin.sym} 2840 -570 0 0 {name=l426 lab=vss}
C {devices/capa.sym} 2840 -500 0 0 {name=CW26 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -530 0 0 {name=l427 lab=E2_up}
C {devices/lab_pin.sym} 2840 -470 0 0 {name=l428 lab=vss}
C {devices/capa.sym} 2840 -400 0 0 {name=CW27 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -430 0 0 {name=l429 lab=E2_down}
C {devices/lab_pin.sym} 2840 -370 0 0 {name=l430 lab=vss}
C {devices/capa.sym} 2840 -300 0 0 {name=CW28 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -330 0 0 {name=l431 lab=E3_up}
C {devices/lab_pin.sym} 2840 -270 0 0 {name=l432 lab=vss}
C {devices/capa.sym} 2840 -200 0 0 {name=CW29 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -230 0 0 {name=l433 lab=E3_down}
C {devices/lab_pin.sym} 2840 -170 0 0 {name=l434 lab=vss}
C {devices/capa.sym} 2840 -100 0 0 {name=CW30 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -130 0 0 {name=l435 lab=E4_up}
C {devices/lab_pin.sym} 2840 -70 0 0 {name=l436 lab=vss}
C {devices/capa.sym} 2840 0 0 0 {name=CW31 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 -30 0 0 {name=l437 lab=E4_down}
C {devices/lab_pin.sym} 2840 30 0 0 {name=l438 lab=vss}
C {devices/capa.sym} 2840 100 0 0 {name=CW32 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 70 0 0 {name=l439 lab=O1_up}
C {devices/lab_pin.sym} 2840 130 0 0 {name=l440 lab=vss}
C {devices/capa.sym} 2840 200 0 0 {name=CW33 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 170 0 0 {name=l441 lab=O1_down}
C {devices/lab_pin.sym} 2840 230 0 0 {name=l442 lab=vss}
C {devices/capa.sym} 2840 300 0 0 {name=CW34 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 270 0 0 {name=l443 lab=O2_up}
C {devices/lab_pin.sym} 2840 330 0 0 {name=l444 lab=vss}
C {devices/capa.sym} 2840 400 0 0 {name=CW35 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 370 0 0 {name=l445 lab=O2_down}
C {devices/lab_pin.sym} 2840 430 0 0 {name=l446 lab=vss}
C {devices/capa.sym} 2840 500 0 0 {name=CW36 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 470 0 0 {name=l447 lab=O3_up}
C {devices/lab_pin.sym} 2840 530 0 0 {name=l448 lab=vss}
C {devices/capa.sym} 2840 600 0 0 {name=CW37 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 570 0 0 {name=l449 lab=O3_down}
C {devices/lab_pin.sym} 2840 630 0 0 {name=l450 lab=vss}
C {devices/capa.sym} 2840 700 0 0 {name=CW38 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 670 0 0 {name=l451 lab=O4_up}
C {devices/lab_pin.sym} 2840 730 0 0 {name=l452 lab=vss}
C {devices/capa.sym} 2840 800 0 0 {name=CW39 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 770 0 0 {name=l453 lab=O4_down}
C {devices/lab_pin.sym} 2840 830 0 0 {name=l454 lab=vss}
C {devices/capa.sym} 2840 900 0 0 {name=CW40 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 870 0 0 {name=l455 lab=O5_up}
C {devices/lab_pin.sym} 2840 930 0 0 {name=l456 lab=vss}
C {devices/capa.sym} 2840 1000 0 0 {name=CW41 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 970 0 0 {name=l457 lab=O5_down}
C {devices/lab_pin.sym} 2840 1030 0 0 {name=l458 lab=vss}
C {devices/capa.sym} 2840 1100 0 0 {name=CW42 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 1070 0 0 {name=l459 lab=srcpa}
C {devices/lab_pin.sym} 2840 1130 0 0 {name=l460 lab=vss}
C {devices/capa.sym} 2840 1200 0 0 {name=CW43 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 1170 0 0 {name=l461 lab=srcpb}
C {devices/lab_pin.sym} 2840 1230 0 0 {name=l462 lab=vss}
C {devices/capa.sym} 2840 1300 0 0 {name=CW44 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 1270 0 0 {name=l463 lab=srcna}
C {devices/lab_pin.sym} 2840 1330 0 0 {name=l464 lab=vss}
C {devices/capa.sym} 2840 1400 0 0 {name=CW45 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 2840 1370 0 0 {name=l465 lab=srcnb}
C {devices/lab_pin.sym} 2840 1430 0 0 {name=l466 lab=vss}
C {devices/capa.sym} 2840 1500 0 0 {name=CW46 value="\{2f*cscale\}" m=1 comment="wire from the latches to the current switches"}
C {devices/lab_pin.sym} 2840 1470 0 0 {name=l467 lab=e3}
C {devices/lab_pin.sym} 2840 1530 0 0 {name=l468 lab=vss}
C {devices/capa.sym} 2840 1600 0 0 {name=CW47 value="\{2f*cscale\}" m=1 comment="wire from the latches to the current switches"}
C {devices/lab_pin.sym} 2840 1570 0 0 {name=l469 lab=e4}
C {devices/lab_pin.sym} 2840 1630 0 0 {name=l470 lab=vss}
C {devices/capa.sym} 2840 1700 0 0 {name=CW48 value="\{2f*cscale\}" m=1 comment="wire from the latches to the current switches"}
C {devices/lab_pin.sym} 2840 1670 0 0 {name=l471 lab=o4}
C {devices/lab_pin.sym} 2840 1730 0 0 {name=l472 lab=vss}
C {devices/capa.sym} 3080 -600 0 0 {name=CW49 value="\{2f*cscale\}" m=1 comment="wire from the latches to the current switches"}
C {devices/lab_pin.sym} 3080 -630 0 0 {name=l473 lab=o5}
C {devices/lab_pin.sym} 3080 -570 0 0 {name=l474 lab=vss}
C {devices/capa.sym} 3080 -500 0 0 {name=CW50 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 3080 -530 0 0 {name=l475 lab=outp}
C {devices/lab_pin.sym} 3080 -470 0 0 {name=l476 lab=vss}
C {devices/capa.sym} 3080 -400 0 0 {name=CW51 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 3080 -430 0 0 {name=l477 lab=outn}
C {devices/lab_pin.sym} 3080 -370 0 0 {name=l478 lab=vss}
