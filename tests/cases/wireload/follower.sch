v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/pfet.sym} 0 -200 0 0 {name=M1 model=pmos_lvt l=20n nfin=8 nf=4 comment="drives the wire to the pad"}
C {devices/res.sym} 100 -200 0 0 {name=R1 value="\{20*rscale\}" m=1 comment="rest of the 50 ohm"}
C {devices/capa.sym} 200 -100 0 0 {name=C1 value="\{0.15f*cscale\}" m=1 comment="local wire"}
C {devices/capa.sym} 280 -100 0 0 {name=C2 value="\{2f*cscale\}" m=1 comment="wire across the slice"}
C {devices/capa.sym} 360 -100 0 0 {name=C3 value="\{150f*cscale\}" m=1 comment="pad and ESD"}
C {devices/capa.sym} 440 -100 0 0 {name=C4 value=1f m=1 comment="Local Wire to the bias"}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l1 lab=src}
