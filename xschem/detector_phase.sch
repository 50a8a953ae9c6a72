v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase1 phase0 select ck8, ck8d, ck8b, ck8db for 00, 01, 10, 11,
half a UI apart in that order.} -400 -1000 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=ck8}
C {devices/iopin.sym} -800 -980 0 0 {name=p2 lab=ck8b}
C {devices/iopin.sym} -800 -960 0 0 {name=p3 lab=ck8d}
C {devices/iopin.sym} -800 -940 0 0 {name=p4 lab=ck8db}
C {devices/iopin.sym} -800 -920 0 0 {name=p5 lab=phase1}
C {devices/iopin.sym} -800 -900 0 0 {name=p6 lab=phase0}
C {devices/iopin.sym} -800 -880 0 0 {name=p7 lab=sel}
C {devices/iopin.sym} -800 -860 0 0 {name=p8 lab=selb}
C {devices/iopin.sym} -800 -840 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -800 -820 0 0 {name=p10 lab=vss}
T {select inverters} -400 -780 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -700 0 0 {name=M1 model=nmos_lvt l=20n nfin=1 nf=1 comment="static select"}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 lab=phase0b}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l4 lab=phase0}
C {symbols/pfet.sym} -280 -700 0 0 {name=M2 model=pmos_lvt l=20n nfin=1 nf=1 comment="static select"}
C {devices/lab_pin.sym} -260 -730 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -260 -670 0 1 {name=l6 lab=phase0b}
C {devices/lab_pin.sym} -260 -700 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -300 -700 0 0 {name=l8 lab=phase0}
C {symbols/nfet.sym} -160 -700 0 0 {name=M3 model=nmos_lvt l=20n nfin=1 nf=1 comment="static select"}
C {devices/lab_pin.sym} -140 -730 0 1 {name=l9 lab=phase1b}
C {devices/lab_pin.sym} -140 -670 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -140 -700 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -180 -700 0 0 {name=l12 lab=phase1}
C {symbols/pfet.sym} -40 -700 0 0 {name=M4 model=pmos_lvt l=20n nfin=1 nf=1 comment="static select"}
C {devices/lab_pin.sym} -20 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 -670 0 1 {name=l14 lab=phase1b}
C {devices/lab_pin.sym} -20 -700 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -60 -700 0 0 {name=l16 lab=phase1}
T {quadrature choice} -400 -580 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -500 0 0 {name=M5 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l17 lab=ck8}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l18 lab=true}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l20 lab=phase0b}
C {symbols/pfet.sym} -280 -500 0 0 {name=M6 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -260 -530 0 1 {name=l21 lab=true}
C {devices/lab_pin.sym} -260 -470 0 1 {name=l22 lab=ck8}
C {devices/lab_pin.sym} -260 -500 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -300 -500 0 0 {name=l24 lab=phase0}
C {symbols/nfet.sym} -160 -500 0 0 {name=M7 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -140 -530 0 1 {name=l25 lab=ck8d}
C {devices/lab_pin.sym} -140 -470 0 1 {name=l26 lab=true}
C {devices/lab_pin.sym} -140 -500 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l28 lab=phase0}
C {symbols/pfet.sym} -40 -500 0 0 {name=M8 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -20 -530 0 1 {name=l29 lab=true}
C {devices/lab_pin.sym} -20 -470 0 1 {name=l30 lab=ck8d}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l32 lab=phase0b}
C {symbols/nfet.sym} 80 -500 0 0 {name=M9 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l33 lab=ck8b}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l34 lab=inverse}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l36 lab=phase0b}
C {symbols/pfet.sym} 200 -500 0 0 {name=M10 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l37 lab=inverse}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l38 lab=ck8b}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l40 lab=phase0}
C {symbols/nfet.sym} 320 -500 0 0 {name=M11 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l41 lab=ck8db}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l42 lab=inverse}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 300 -500 0 0 {name=l44 lab=phase0}
C {symbols/pfet.sym} 440 -500 0 0 {name=M12 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l45 lab=inverse}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l46 lab=ck8db}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l48 lab=phase0b}
T {polarity choice} -400 -380 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -300 0 0 {name=M13 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l49 lab=true}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l50 lab=mixed}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l52 lab=phase1b}
C {symbols/pfet.sym} -280 -300 0 0 {name=M14 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -260 -330 0 1 {name=l53 lab=mixed}
C {devices/lab_pin.sym} -260 -270 0 1 {name=l54 lab=true}
C {devices/lab_pin.sym} -260 -300 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l56 lab=phase1}
C {symbols/nfet.sym} -160 -300 0 0 {name=M15 model=nmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -140 -330 0 1 {name=l57 lab=inverse}
C {devices/lab_pin.sym} -140 -270 0 1 {name=l58 lab=mixed}
C {devices/lab_pin.sym} -140 -300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l60 lab=phase1}
C {symbols/pfet.sym} -40 -300 0 0 {name=M16 model=pmos_lvt l=20n nfin=4 nf=1 comment="passes 8 GHz with a few ps of delay"}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l61 lab=mixed}
C {devices/lab_pin.sym} -20 -270 0 1 {name=l62 lab=inverse}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l64 lab=phase1b}
T {edge restore} -400 -180 0 0 0.3 0.3 {}
C {symbols/nfet.sym} -400 -100 0 0 {name=M17 model=nmos_lvt l=20n nfin=2 nf=1 comment="light load on the pass gates"}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l65 lab=mixedb}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l68 lab=mixed}
C {symbols/pfet.sym} -280 -100 0 0 {name=M18 model=pmos_lvt l=20n nfin=2 nf=1 comment="light load on the pass gates"}
C {devices/lab_pin.sym} -260 -130 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -260 -70 0 1 {name=l70 lab=mixedb}
C {devices/lab_pin.sym} -260 -100 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l72 lab=mixed}
C {symbols/nfet.sym} -160 -100 0 0 {name=M19 model=nmos_lvt l=20n nfin=4 nf=1 comment="drives the divider and the next stage"}
C {devices/lab_pin.sym} -140 -130 0 1 {name=l73 lab=sel}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l76 lab=mixedb}
C {symbols/pfet.sym} -40 -100 0 0 {name=M20 model=pmos_lvt l=20n nfin=4 nf=1 comment="drives the divider and the next stage"}
C {devices/lab_pin.sym} -20 -130 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 -70 0 1 {name=l78 lab=sel}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l80 lab=mixedb}
C {symbols/nfet.sym} 80 -100 0 0 {name=M21 model=nmos_lvt l=20n nfin=4 nf=1 comment="complement for the divider"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l81 lab=selb}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l84 lab=sel}
C {symbols/pfet.sym} 200 -100 0 0 {name=M22 model=pmos_lvt l=20n nfin=4 nf=1 comment="complement for the divider"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l86 lab=selb}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l88 lab=sel}
T {wire loads} -400 20 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 100 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 70 0 0 {name=l89 lab=phase0b}
C {devices/lab_pin.sym} -400 130 0 0 {name=l90 lab=vss}
C {devices/capa.sym} -320 100 0 0 {name=C2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 70 0 0 {name=l91 lab=phase1b}
C {devices/lab_pin.sym} -320 130 0 0 {name=l92 lab=vss}
C {devices/capa.sym} -240 100 0 0 {name=C3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 70 0 0 {name=l93 lab=true}
C {devices/lab_pin.sym} -240 130 0 0 {name=l94 lab=vss}
C {devices/capa.sym} -160 100 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 70 0 0 {name=l95 lab=inverse}
C {devices/lab_pin.sym} -160 130 0 0 {name=l96 lab=vss}
C {devices/capa.sym} -80 100 0 0 {name=C5 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -80 70 0 0 {name=l97 lab=mixed}
C {devices/lab_pin.sym} -80 130 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 0 100 0 0 {name=C6 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 0 70 0 0 {name=l99 lab=mixedb}
C {devices/lab_pin.sym} 0 130 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 80 100 0 0 {name=C7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 80 70 0 0 {name=l101 lab=sel}
C {devices/lab_pin.sym} 80 130 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 160 100 0 0 {name=C8 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 160 70 0 0 {name=l103 lab=selb}
C {devices/lab_pin.sym} 160 130 0 0 {name=l104 lab=vss}
