v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=padp}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=padn}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p7 lab=vss}
T {enable} -400 -340 0 0 0.3 0.3 {}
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
T {supply switch} -100 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} -100 -260 0 0 {name=M3 model=pmos_lvt l=20n nfin=8 nf=128 comment="small drop at full current"}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l12 lab=enb}
T {cross-coupled sources} 100 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 -260 0 0 {name=M4 model=pmos_lvt l=20n nfin=8 nf=40 comment="steers current to the high leg, small to limit ff_cold"}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l14 lab=top}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l16 lab=xn}
C {symbols/pfet.sym} 200 -260 0 0 {name=M5 model=pmos_lvt l=20n nfin=8 nf=40 comment="steers current to the high leg, small to limit ff_cold"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l17 lab=xn}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l18 lab=top}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l20 lab=xp}
T {source followers} 100 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 -80 0 0 {name=M6 model=pmos_lvt l=20n nfin=8 nf=384 comment="low 1/gm at low overdrive"}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l22 lab=xp}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l24 lab=inp}
C {symbols/pfet.sym} 200 -80 0 0 {name=M7 model=pmos_lvt l=20n nfin=8 nf=384 comment="low 1/gm at low overdrive"}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l26 lab=xn}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l28 lab=inn}
T {series resistors} 400 -340 0 0 0.3 0.3 {}
C {devices/res.sym} 400 -260 0 0 {name=R1 value="\{20*rscale\}" m=1 comment="rest of the 50 ohm"}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l29 lab=xp}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l30 lab=padp}
C {devices/res.sym} 500 -260 0 0 {name=R2 value="\{20*rscale\}" m=1 comment="rest of the 50 ohm"}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l31 lab=xn}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l32 lab=padn}
T {gm bias} 700 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 700 -260 0 0 {name=M8 model=pmos_lvt l=20n nfin=8 nf=4 comment="reference diode"}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l45 lab=bias}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l48 lab=bias}
C {symbols/pfet.sym} 800 -260 0 0 {name=M9 model=pmos_lvt l=20n nfin=8 nf=16 comment="four times the diode for gm bias"}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l50 lab=degen}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l52 lab=bias}
C {devices/res.sym} 900 -260 0 0 {name=R3 value="\{900*rscale\}" m=1 comment="sets reference gm"}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l54 lab=degen}
C {symbols/nfet.sym} 700 -160 0 0 {name=M10 model=nmos_lvt l=20n nfin=8 nf=4 comment="equal mirror to the diode"}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l55 lab=bias}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l58 lab=nbias}
C {symbols/nfet.sym} 800 -160 0 0 {name=M11 model=nmos_lvt l=20n nfin=8 nf=4 comment="mirror diode"}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l59 lab=nbias}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l62 lab=nbias}
C {devices/res.sym} 900 -160 0 0 {name=R4 value="\{200000*rscale\}" m=1 comment="start-up leak"}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l64 lab=nbias}
C {symbols/pfet.sym} 1000 -260 0 0 {name=M12 model=pmos_lvt l=20n nfin=8 nf=2 comment="holds mirror off when disabled"}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l65 lab=bias}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l68 lab=en}
C {symbols/nfet.sym} 1000 -160 0 0 {name=M13 model=nmos_lvt l=20n nfin=8 nf=2 comment="holds reference off when disabled"}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l72 lab=enb}
T {gated steering} 1200 -340 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1200 -260 0 0 {name=M14 model=pmos_lvt l=20n nfin=8 nf=176 comment="44 times the diode, high follower near 0.7 mA at ss_cold"}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l73 lab=steer}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l76 lab=bias}
C {symbols/pfet.sym} 1200 -160 0 0 {name=M15 model=pmos_lvt l=20n nfin=8 nf=48 comment="small drop at full steering, light pre-driver load"}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l77 lab=xp}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l78 lab=steer}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l80 lab=inn}
C {symbols/pfet.sym} 1300 -160 0 0 {name=M16 model=pmos_lvt l=20n nfin=8 nf=48 comment="small drop at full steering, light pre-driver load"}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l81 lab=xn}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l82 lab=steer}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l84 lab=inp}
T {wire loads} -400 60 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 120 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -400 90 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} -400 150 0 0 {name=l34 lab=vss}
C {devices/capa.sym} -320 120 0 0 {name=C2 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -320 90 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} -320 150 0 0 {name=l36 lab=vss}
C {devices/capa.sym} -240 120 0 0 {name=C3 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -240 90 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -240 150 0 0 {name=l38 lab=vss}
C {devices/capa.sym} -160 120 0 0 {name=C4 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} -160 90 0 0 {name=l39 lab=xn}
C {devices/lab_pin.sym} -160 150 0 0 {name=l40 lab=vss}
C {devices/capa.sym} -80 120 0 0 {name=C5 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} -80 90 0 0 {name=l41 lab=padp}
C {devices/lab_pin.sym} -80 150 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 0 120 0 0 {name=C6 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/lab_pin.sym} 0 90 0 0 {name=l43 lab=padn}
C {devices/lab_pin.sym} 0 150 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 80 120 0 0 {name=C7 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 80 90 0 0 {name=l85 lab=bias}
C {devices/lab_pin.sym} 80 150 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 160 120 0 0 {name=C8 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 160 90 0 0 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 160 150 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 240 120 0 0 {name=C9 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/lab_pin.sym} 240 90 0 0 {name=l89 lab=steer}
C {devices/lab_pin.sym} 240 150 0 0 {name=l90 lab=vss}
