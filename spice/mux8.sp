* 8:1 transmit mux tree
* Each tx_mux2 passes its first data input while its select is high, and its
* second, latched at the select's fall, while the select is low. With the
* transmit clocks and word timing of the datasheet, a word leaves d7 first and
* d0 last: the first rank sends d7 d5 d6 d4 while ck2 is high and d3 d1 d2 d0
* while it is low, the second rank makes even = d7 d5 d3 d1 and odd = d6 d4 d2
* d0, and the final rank takes even while its select is high.

.subckt mux8_halves d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b out outb even odd sel8 vdd vss

* First rank at 2 GHz select
X2a d7 d3 ck2 ck2b p0 p0b vdd vss tx_mux2
X2b d5 d1 ck2 ck2b q0 q0b vdd vss tx_mux2
X2c d6 d2 ck2 ck2b r0 r0b vdd vss tx_mux2
X2d d4 d0 ck2 ck2b s0 s0b vdd vss tx_mux2

* Second rank at 4 GHz select
X4a p0 q0 ck4 ck4b even evenb vdd vss tx_mux2
X4b r0 s0 ck4 ck4b odd oddb vdd vss tx_mux2

* Attenuate ck8 to about 150 mVppd at 0.45 V
* Each leg is a 1 kohm Thevenin source, so the copy sees a small clock without a static 100 ohm path.
* The 1.3 fF speed-up capacitors cancel most of the attenuator's RC lag and set the copy's delay equal to the receive buffer's at tt.
Rclockp ck8 copyp {9350*rscale}
Cspeedp ck8 copyp {1.3f*cscale}
Rupp vdd copyp {1700*rscale}
Rdownp copyp vss {3290*rscale}
Rclockn ck8b copyn {9350*rscale}
Cspeedn ck8b copyn {1.3f*cscale}
Rupn vdd copyn {1700*rscale}
Rdownn copyn vss {3290*rscale}
Cwirep copyp vss {0.15f*cscale}
Cwiren copyn vss {0.15f*cscale}

* Loaded copy of the receive clock buffer
* The final mux's select gates and 1 fF per side match the receive load of two slicer clock pins and the divider.
Xcopy copyp copyn sel8 sel8b vdd vss clock_buffer
Cloadp sel8 vss {1f*cscale}
Cloadn sel8b vss {1f*cscale}

* Final rank at 8 GHz select
X8 even odd sel8 sel8b out outb vdd vss tx_mux2

.ends mux8_halves

* The tree alone, for benches without the tap
* The select stays a net of this level, so a bench can still time it as xtree.sel8.
.subckt mux8 d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b out outb vdd vss
Xhalves d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b out outb even odd sel8 vdd vss mux8_halves
.ends mux8
