v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While short is high the pad legs open and every input is tied to its replica leg,
so the copy sees no far clock and keeps its common mode.} -400 -1000 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -800 -980 0 0 {name=p2 lab=padn}
C {devices/iopin.sym} -800 -960 0 0 {name=p3 lab=repp}
C {devices/iopin.sym} -800 -940 0 0 {name=p4 lab=repn}
C {devices/iopin.sym} -800 -920 0 0 {name=p5 lab=short}
C {devices/iopin.sym} -800 -900 0 0 {name=p6 lab=sinp}
C {devices/iopin.sym} -800 -880 0 0 {name=p7 lab=sinn}
C {devices/iopin.sym} -800 -860 0 0 {name=p8 lab=rinp}
C {devices/iopin.sym} -800 -840 0 0 {name=p9 lab=rinn}
C {devices/iopin.sym} -800 -820 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -800 -800 0 0 {name=p11 lab=vss}
T {short inverter} -400 -780 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -700 0 0 {name=M1 model=nmos_lvt l=20n nfin=1 nf=1 comment="static control"}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 lab=shortb}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l4 lab=short}
C {symbols/pfet.sym} -280 -700 0 0 {name=M2 model=pmos_lvt l=20n nfin=1 nf=1 comment="static control"}
C {devices/lab_pin.sym} -260 -730 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -260 -670 0 1 {name=l6 lab=shortb}
C {devices/lab_pin.sym} -260 -700 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -300 -700 0 0 {name=l8 lab=short}
T {pad legs, open while shorted} -400 -580 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -500 0 0 {name=M3 model=nmos_lvt l=20n nfin=4 nf=15 comment="small against the 1.5 kohm summing resistor"}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l9 lab=padp}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l10 lab=sinp}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l12 lab=shortb}
C {symbols/pfet.sym} -280 -500 0 0 {name=M4 model=pmos_lvt l=20n nfin=4 nf=15 comment="small against the 1.5 kohm summing resistor"}
C {devices/lab_pin.sym} -260 -530 0 1 {name=l13 lab=sinp}
C {devices/lab_pin.sym} -260 -470 0 1 {name=l14 lab=padp}
C {devices/lab_pin.sym} -260 -500 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -300 -500 0 0 {name=l16 lab=short}
C {symbols/nfet.sym} -160 -500 0 0 {name=M5 model=nmos_lvt l=20n nfin=4 nf=15 comment="small against the 1.5 kohm summing resistor"}
C {devices/lab_pin.sym} -140 -530 0 1 {name=l17 lab=padn}
C {devices/lab_pin.sym} -140 -470 0 1 {name=l18 lab=sinn}
C {devices/lab_pin.sym} -140 -500 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l20 lab=shortb}
C {symbols/pfet.sym} -40 -500 0 0 {name=M6 model=pmos_lvt l=20n nfin=4 nf=15 comment="small against the 1.5 kohm summing resistor"}
C {devices/lab_pin.sym} -20 -530 0 1 {name=l21 lab=sinn}
C {devices/lab_pin.sym} -20 -470 0 1 {name=l22 lab=padn}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l24 lab=short}
T {replica legs, always on} -400 -380 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -300 0 0 {name=M7 model=nmos_lvt l=20n nfin=4 nf=15 comment="same as the pad gate, keeps the weights' ratio"}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l25 lab=repp}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l26 lab=rinp}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l28 lab=vdd}
C {symbols/pfet.sym} -280 -300 0 0 {name=M8 model=pmos_lvt l=20n nfin=4 nf=15 comment="same as the pad gate, keeps the weights' ratio"}
C {devices/lab_pin.sym} -260 -330 0 1 {name=l29 lab=rinp}
C {devices/lab_pin.sym} -260 -270 0 1 {name=l30 lab=repp}
C {devices/lab_pin.sym} -260 -300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l32 lab=vss}
C {symbols/nfet.sym} -160 -300 0 0 {name=M9 model=nmos_lvt l=20n nfin=4 nf=15 comment="same as the pad gate, keeps the weights' ratio"}
C {devices/lab_pin.sym} -140 -330 0 1 {name=l33 lab=repn}
C {devices/lab_pin.sym} -140 -270 0 1 {name=l34 lab=rinn}
C {devices/lab_pin.sym} -140 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l36 lab=vdd}
C {symbols/pfet.sym} -40 -300 0 0 {name=M10 model=pmos_lvt l=20n nfin=4 nf=15 comment="same as the pad gate, keeps the weights' ratio"}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l37 lab=rinn}
C {devices/lab_pin.sym} -20 -270 0 1 {name=l38 lab=repn}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l40 lab=vss}
T {ties while shorted} -400 -180 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -100 0 0 {name=M11 model=nmos_lvt l=20n nfin=4 nf=15 comment="low against the open pad gate's leak"}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l41 lab=sinp}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l42 lab=rinp}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l44 lab=short}
C {symbols/pfet.sym} -280 -100 0 0 {name=M12 model=pmos_lvt l=20n nfin=4 nf=15 comment="low against the open pad gate's leak"}
C {devices/lab_pin.sym} -260 -130 0 1 {name=l45 lab=rinp}
C {devices/lab_pin.sym} -260 -70 0 1 {name=l46 lab=sinp}
C {devices/lab_pin.sym} -260 -100 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l48 lab=shortb}
C {symbols/nfet.sym} -160 -100 0 0 {name=M13 model=nmos_lvt l=20n nfin=4 nf=15 comment="low against the open pad gate's leak"}
C {devices/lab_pin.sym} -140 -130 0 1 {name=l49 lab=sinn}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l50 lab=rinn}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l52 lab=short}
C {symbols/pfet.sym} -40 -100 0 0 {name=M14 model=pmos_lvt l=20n nfin=4 nf=15 comment="low against the open pad gate's leak"}
C {devices/lab_pin.sym} -20 -130 0 1 {name=l53 lab=rinn}
C {devices/lab_pin.sym} -20 -70 0 1 {name=l54 lab=sinn}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l56 lab=shortb}
C {symbols/nfet.sym} 80 -100 0 0 {name=M15 model=nmos_lvt l=20n nfin=4 nf=6 comment="carries only the replica legs' difference"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l57 lab=rinp}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l58 lab=rinn}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l60 lab=short}
C {symbols/pfet.sym} 200 -100 0 0 {name=M16 model=pmos_lvt l=20n nfin=4 nf=6 comment="carries only the replica legs' difference"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l61 lab=rinn}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l62 lab=rinp}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l64 lab=shortb}
T {wire loads} -400 20 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 100 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 70 0 0 {name=l65 lab=shortb}
C {devices/lab_pin.sym} -400 130 0 0 {name=l66 lab=vss}
C {devices/capa.sym} -320 100 0 0 {name=C2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 70 0 0 {name=l67 lab=sinp}
C {devices/lab_pin.sym} -320 130 0 0 {name=l68 lab=vss}
C {devices/capa.sym} -240 100 0 0 {name=C3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 70 0 0 {name=l69 lab=sinn}
C {devices/lab_pin.sym} -240 130 0 0 {name=l70 lab=vss}
C {devices/capa.sym} -160 100 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 70 0 0 {name=l71 lab=rinp}
C {devices/lab_pin.sym} -160 130 0 0 {name=l72 lab=vss}
C {devices/capa.sym} -80 100 0 0 {name=C5 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -80 70 0 0 {name=l73 lab=rinn}
C {devices/lab_pin.sym} -80 130 0 0 {name=l74 lab=vss}
