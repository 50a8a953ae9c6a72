* Clock lane

* Input short of the summing copy
* The pad legs reach the summing copy through pass gates that open while short is
* high, and every input is then tied to its replica leg, so the copy sees no far clock
* and keeps its common mode. The replica legs pass through matching gates that stay
* on, so both summing weights keep their ratio.
.subckt summing_short padp padn repp repn short sinp sinn rinp rinn vdd vss
* control
Ninvn shortb short vss vss nmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
Ninvp shortb short vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
* pad legs, open while shorted
Npadpn padp shortb sinp vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Npadpp padp short sinp vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Npadnn padn shortb sinn vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Npadnp padn short sinn vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
* replica legs, always on
Nreppn repp vdd rinp vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Nreppp repp vss rinp vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Nrepnn repn vdd rinn vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Nrepnp repn vss rinn vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
* short: each pad input to its replica input, and the replica inputs together
Ntiepn sinp short rinp vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Ntiepp sinp shortb rinp vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Ntienn sinn short rinn vss nmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Ntienp sinn shortb rinn vdd pmos_lvt l=20n nfin=4 nf=15 asej={ 4 * 15 * 7.3e-16 } adej={ 4 * 15 * 7.3e-16 } psej={ 15 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 15 * ( 4 * 54e-9 + 54e-9 ) }
Nacrossn rinp short rinn vss nmos_lvt l=20n nfin=4 nf=6 asej={ 4 * 6 * 7.3e-16 } adej={ 4 * 6 * 7.3e-16 } psej={ 6 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 6 * ( 4 * 54e-9 + 54e-9 ) }
Nacrossp rinp shortb rinn vdd pmos_lvt l=20n nfin=4 nf=6 asej={ 4 * 6 * 7.3e-16 } adej={ 4 * 6 * 7.3e-16 } psej={ 6 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 6 * ( 4 * 54e-9 + 54e-9 ) }
C1 shortb vss {0.15f*cscale}
C2 sinp vss {0.15f*cscale}
C3 sinn vss {0.15f*cscale}
C4 rinp vss {0.15f*cscale}
C5 rinn vss {0.15f*cscale}
.ends summing_short

* Detector clock select from the four 8 GHz phases
* phase1 phase0: 00 ck8, 01 ck8d, 10 ck8b, 11 ck8db, half a UI apart in that order
.subckt detector_phase ck8 ck8b ck8d ck8db phase1 phase0 sel selb vdd vss
Ninv0n phase0b phase0 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
Ninv0p phase0b phase0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
Ninv1n phase1b phase1 vss vss nmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
Ninv1p phase1b phase1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={ 1 * 1 * 7.3e-16 } adej={ 1 * 1 * 7.3e-16 } psej={ 1 * ( 1 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 1 * 54e-9 + 54e-9 ) }
* quadrature choice
Na0n ck8 phase0b true vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Na0p ck8 phase0 true vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Na1n ck8d phase0 true vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Na1p ck8d phase0b true vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nb0n ck8b phase0b inverse vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nb0p ck8b phase0 inverse vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nb1n ck8db phase0 inverse vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nb1p ck8db phase0b inverse vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
* polarity choice
Nc0n true phase1b mixed vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nc0p true phase1 mixed vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nc1n inverse phase1 mixed vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nc1p inverse phase1b mixed vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
* restore the edges, true and complement through equal stages
Nbuf1n mixedb mixed vss vss nmos_lvt l=20n nfin=2 nf=1 asej={ 2 * 1 * 7.3e-16 } adej={ 2 * 1 * 7.3e-16 } psej={ 1 * ( 2 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 2 * 54e-9 + 54e-9 ) }
Nbuf1p mixedb mixed vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={ 2 * 1 * 7.3e-16 } adej={ 2 * 1 * 7.3e-16 } psej={ 1 * ( 2 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 2 * 54e-9 + 54e-9 ) }
Nbuf2n sel mixedb vss vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nbuf2p sel mixedb vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nbuf3n selb sel vss vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
Nbuf3p selb sel vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 1 * 7.3e-16 } adej={ 4 * 1 * 7.3e-16 } psej={ 1 * ( 4 * 54e-9 + 54e-9 ) } pdej={ 1 * ( 4 * 54e-9 + 54e-9 ) }
C1 phase0b vss {0.15f*cscale}
C2 phase1b vss {0.15f*cscale}
C3 true vss {0.15f*cscale}
C4 inverse vss {0.15f*cscale}
C5 mixed vss {0.15f*cscale}
C6 mixedb vss {0.15f*cscale}
C7 sel vss {0.15f*cscale}
C8 selb vss {0.15f*cscale}
.ends detector_phase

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
