# aucbidi

aucbidi is a simultaneous-bidirectional die-to-die PHY for chiplets on an organic package. Each 100 ohm differential pair carries 16 Gb/s in both directions at the same time over 12 mm of package stripline. A link end has eight bit-lanes and one clock lane, which forwards a half-rate 8 GHz clock. The design is pre-layout, on the ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 % from -40 to 125 °C.

Every pair is driven by a PMOS voltage-mode driver whose source followers also form the 50 ohm back-termination. A quarter-scale replica of the output stage, driven by the same pre-driver and loaded by a coded resistor and an R-C network that follows the line, reproduces the end's own launch. A resistive summing amplifier subtracts it from the pad, so what reaches the two StrongARM slicers is the far end's signal. The slicers sample on both edges of the far end's forwarded clock, which is received by a copy of the same summing amplifier and squared by `clock_buffer`.

This release holds one end at transistor level with one bit-lane, its delayed echo tap and the clock lane, the channel model, a bench model of the far end, the link logic in SystemVerilog, and a real-number model of two whole ends that runs with the logic and takes its parameters from the transistor blocks at each corner. The logic trains itself on the model, and the transistor lane runs with the codes it found. Benches judge the far-end swing, the return loss, the slicer offset over mismatch seeds and the clock detector at every corner. A Python budget gives the statistical eye and bathtub from the fitted model, the logic goes through the kit's stock OpenROAD flow, and a report reruns the margins with the wire loads doubled, in place of a layout (see [Status](#status)).

## Block diagram

```
 aucbidi_logic (rtl/, 1 GHz word): tx_data -> gearbox 16:8 -> d7..d0     rx7..rx0 -> FIFO -> gearbox 8:16 -> rx_data
                                   sequencer, loops and registers -> en, mute, rmute, code, tap_code, trims, det_phase
                 one bit-lane of this end                                         bench
 d7..d0 (2 GHz) -> mux8 (7 x tx_mux2) -> predriver -+-> driver --+-- padp/padn (pad_esd) == 12 mm stripline == far end model
 ck2, ck4, ck8 ----^        ^ ck8 through a           \-> replica -+ (coded R + R||C load)         (220 mVppd, PRBS7,
                            clock_buffer copy                       |                                ideal receiver)
 rx7..rx0 <- 2 x deser4 <- 2 x slicer (clk, clkb) <- sum_amp (pad - replica) <- echo_tap (even, odd 3 UI late)
                 ^ clk4, clk2               ^ clk, clkb
                 clock_divider <- clock_buffer <- sum_amp copy <- clock pad (far end's clock)
                                                    \-> slicer with a trimmed threshold: clock detect (det)

                 clock lane: ck8q -> tx_mux2 (dummy) -> predriver -> driver -> clock pad (own clock to the far end)
```

## Results

The figures below come from the transistor lane, from the real-number model fitted to the transistor blocks, and from the block benches, all simulated from the schematic netlists with estimated wire loads and junction areas. No block has a layout. Only a last line of `SIGNOFF PASS` is signed off, and this release is `SIGNOFF OPEN`: every row that is not met stands in `signoff/pending` with its figure and reason.

### Transistor lane

Bench `lane` of the clean-clone `.ci/run` of commit 5f5d38c, with the delayed echo tap at the code that the logic found on the model of the same corner, the far end started at the model's worst alignment and phase, and two runs side by side, each after 3 ns of settling: 127 UI with the far end silent, and 290 UI in full duplex. The run of commit 260945f, before the pre-driver's balanced mute, gave the same errors, the same eyes within 1.3 mV and the same sampling offsets within 0.012 UI. The run of commit a8146e7, whose mux tree sends each byte `d7` first and whose lane takes its data pins from the transmit gearbox, printed the same figures. Figures from the transistor lane, except the model rows.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 2 | 0 | 0 | pending at ss_cold |
| Bits compared in each direction | 264 | 264 | 264 | 264 | 254 or more | met |
| Eye height at the slicer input (mV) | 85.4 | 82.7 | 106.0 | 96.0 | 50 or more | met |
| Eye width (UI) | 0.750 | 0.789 | 0.776 | 0.877 | 0.6 or more (stretch) | met |
| Sampling offset of the eye centre from the instants (UI) | -0.125 | -0.105 | -0.112 | -0.062 | within 0.1 (budget) | |
| Residual echo, worst phase (mV) | 12.2 | 8.0 | 8.8 | 18.5 | 20 or less | met |
| Residual echo at this run's instants (mV) | 10.3 | 7.4 | 5.6 | 16.9 |  |  |
| Energy of the end per bit sent (pJ) | 0.608 | 0.556 | 0.354 | 0.716 | 1.0 or less at tt | met |
| Replica code from the logic on the model | 13 | 20 | 17 | 7 |  |  |
| Tap code from the logic on the model | -2 | -3 | -2 | -2 |  |  |
| Model's worst eye over alignment and phase (mV) | 106.4 | 94.7 | 128.5 | 101.1 |  | model |
| Model against transistor eye (%) | 24.5 | 14.5 | 21.3 | 5.4 | 20 or less | pending at tt and ss_cold |
| `clock_buffer` delay (ps) | 7.4 | 14.1 | 13.7 | 2.3 |  |  |
| CPU seconds per simulated bit, loaded machine | 1.16 | 1.07 | 1.20 | 1.23 |  | benchmark |
| CPU minutes of the bench, fit and model included | 15.3 | 14.2 | 15.6 | 16.0 |  | benchmark |

The 2 errors at ss_cold are both in the far end's ideal receiver, which samples there about 20 ps after its eye centre; 20 ps earlier every sample clears 37.6 mV (`doc/failures/lane-far-sampling-ss_cold.rst`). This end's slicers and deserialisers make no error at any corner. The driver's steered current on a constant-gm bias took the ss_cold count from 43 and the residual echo under 20 mV at every corner: the lower driver impedance and the replica's matching change lower the echo that the replica leaves, most at ff_cold (23.6 mV in the previous release). The bias starts through a leak and settles about 2 ns after the supplies at ss_cold, so the deck settles for 3 ns before its silent window (1 ns in the previous release). A negative sampling offset means that the slicers sample after the eye centre. They sample 0.13 UI late at tt, 0.11 at ss_cold and 0.10 at ss_hot, where the model's clock path puts the eye centre at the instants, and this is most of the model's disagreement at tt and ss_cold.

The energy splits by block group as below, from the supply currents of the same run (mW at 16 Gb/s; the clock lane's transmit path and replica count an eighth, as they serve eight bit-lanes).

| Block group, power (mW) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| serialiser (mux8, echo tap data) | 0.604 | 0.497 | 0.405 | 0.807 |
| pre-driver and driver | 4.740 | 4.491 | 2.612 | 5.579 |
| replica | 0.927 | 0.977 | 0.464 | 0.981 |
| summing amplifier and echo tap | 1.152 | 0.933 | 0.764 | 1.366 |
| slicers and deserialisers | 0.119 | 0.105 | 0.104 | 0.134 |
| clock lane transmit (an eighth counted) | 0.603 | 0.576 | 0.333 | 0.702 |
| clock lane replica (an eighth counted) | 0.117 | 0.126 | 0.059 | 0.120 |
| clock lane summing copy and detector | 1.113 | 0.917 | 0.741 | 1.304 |
| clock buffer and divider | 0.354 | 0.281 | 0.186 | 0.467 |
| energy of the end per bit (pJ) | 0.608 | 0.556 | 0.354 | 0.716 |

The CPU time per bit is that of the silent and duplex runs together, 530 simulated UI on one ngspice thread each, measured while other simulations shared the machine (180 to 212 CPU seconds for the silent run and 385 to 438 for the duplex run). The tap adds about 25 % to it. Each lane run also fits the model in its own run folder (183 to 196 CPU seconds of ngspice on three threads, the tap bench and the mute run included), builds it twice with Verilator, and times the own launch in a run of 3 ns of settling and 24 UI with the far end silent (72 to 80 CPU seconds) beside the fit. Every bench took about half the CPU time of the clean-clone run of commit 260945f on this run's machine, whose benches differ from it only by the fit's mute run. Its launch lies within 0.2 ps of that of the 48 UI run of the previous release at every corner (`doc/failures/lane-solver-options.rst`). Larger step limits, trapezoidal integration and looser tolerances saved at most 6 % of the lane's time, because the evaluation of its 1,123 transistors takes 88 % of it (same note). No run is shared with another bench.

![Slicer-input eye at tt](doc/plots/eye_tt.png)

The eye above is the summing amplifier's differential output around every slicer clock edge of the tt lane run of the table, from the transistor lane: on the left the 127 UI with the far end silent (the residual echo), on the right the full-duplex window.

### Model

Bench `model` of the clean-clone `.ci/run` of commit 5f5d38c (the run of commit a8146e7 printed the same figures), two model ends with the logic, each fitted to the transistor blocks at the corner in the bench's own run folder. Figures from the model.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Reset to ready, both ends (us) | 7.98 | 8.53 | 7.98 | 7.98 | 10 or less | met |
| Stuck bit-lane timed out with its flag | 1 | 1 | 1 | 1 | 1 | met |
| PRBS7 bit errors, both directions, eight bit-lanes | 0 | 0 | 0 | 0 | 0 | met |
| Bits compared in each direction, eight bit-lanes | 912,768 | 912,768 | 912,768 | 912,768 | 100,000 or more | met |
| Replica code, tap code of end A's bit-lane 0 | 13, -2 | 20, -4 | 17, -2 | 7, -2 | | |
| Clock lane code (median of the eight) | 14 | 20 | 18 | 8 | | |
| Residual echo, worst phase, with the tap (mV) | 12.2 | 14.1 | 9.0 | 21.2 | | model |
| Residual echo, worst phase, without the tap (mV) | 14.7 | 11.1 | 11.5 | 18.2 | | model |
| Far pad's part of the echo, later than 1.5 UI (mV) | 10.2 | 7.0 | 9.3 | 12.7 | | model |
| Horizontal margin at 1e-12, budget (UI) | 0.654 | 0.546 | 0.598 | 0.690 | 0.2 or more (stretch) | estimate |
| Eye height at 1e-12, budget (mV) | 107.2 | 48.0 | 72.5 | 164.1 | | estimate |
| Muted launch of both ends against data mode, slicer input (mV), fit | 0.001 | 0.032 | 0.006 | 0.004 | 1 or less (`mute_shift`) | met |
| CPU seconds per simulated bit, eight bit-lanes | 9.1e-7 | 8.4e-7 | 8.2e-7 | 7.9e-7 | | benchmark |
| CPU minutes of the bench, fit included | 3.7 | 3.5 | 3.9 | 4.3 | | benchmark |

The model's runs hold no noise or jitter and a fixed-seed slicer offset draw, so their bit counts show that the trained link carries data at the corner's fitted responses and prove no error rate. The budget's figures are estimates under 2 mV rms of noise, 0.5 ps rms of random jitter and 3 ps of duty-cycle error (see Link budget). Reset to ready grew from about 5.1 us in the previous release because role A waits out its 2,400-cycle quiet before it first calls; at ss_hot ready comes 0.56 us later, and why was not analysed. The model trains with a slicer offset draw, so its trims and codes differ from those of the transistor lane, which trains without one. With the driver's steered current the far pad's reflection is smaller. The run with the tap at the code its loop found reads higher than the run without the tap at ss_hot (2.9 mV) and ff_cold (3.0 mV). The tap loop settles on another code for threshold changes well under 1 mV (at ss_cold, lane 1 of end A settles at +1 with this release's fit and at -3 with the previous one), and why it settles above the echo without the tap was not analysed (pending row `tap_loop_sensitivity`). A bit-lane of the model costs about a millionth of the transistor lane's CPU time per bit. The bench `model` fits and builds in its own run folder at every corner, in 3.5 to 4.3 CPU minutes. In this run the fit's ngspice runs took 174 to 217 CPU seconds (the threshold run 85 to 110, the launch run 33 to 42, the tap run 32 to 41, the mute run 7 to 10). The muted launch of both ends leaves 0.03 mV or less at the slicer input against its level with data running, so the offset loop trims to the threshold that data mode has.

### Logic

Bench `logic`: 62 cases of the self-checking bench on two model ends with the typical-corner parameters, and the Icarus reset test. Every case passes (`failures = 0`), and no output is X or Z after reset (`reset_unknowns = 0`), in `signoff sim signoff/aucbidi.toml logic` on the logic of this release. The bench takes about 90 s, most of it the Verilator build. The stock flow maps the logic to 13,781 asap7 cells (see Logic flow).

### Delayed echo tap

The far pad's 150 fF reflects every own transition back to this end's pad about 2.6 UI later, as a pulse about one UI wide that no lumped replica load can follow. The delayed echo tap (`echo_tap`) cancels it at the summing amplifier's outputs (`sump`, `sumn`), which the slicers read. It takes the mux tree's two half-rate streams (`even`, `odd`, brought out of `mux8_halves`), retimes them through clocked-inverter latches on a one-inverter-delayed copy of `ck8`, and switches a code-weighted current with `ck8` itself into the summing outputs. In each half period one current switch sees the newer and the older of two adjacent bits, so it gives their difference: a one-UI pulse on each transition and nothing between them. The pulse's edges are set by the clock, 3 UI after the `ck8` edge that launched the bit.

The tap code (`tap4..tap0`, two's complement, the logic's `tap_code`) steers 31 units of a current mirror between a positive and a negative tail, and one more unit sits on the negative tail, so the tails differ by twice the code and code 0 gives no tap. A positive code gives a negative pulse after a rising edge. The unit follows a 35 kohm resistor, so the step tracks the summing amplifier's 440 ohm loads as a resistor ratio. `en` low or `mute` high turns the mirror off. The cell has 92 devices.

| Port | Function |
|---|---|
| `even`, `odd` | half-rate streams of the mux tree's second rank |
| `ck`, `ckb` | 8 GHz transmit clock (`ck8`, `ck8b`) |
| `en`, `mute` | bias enable and the driver's mute |
| `tap4..tap0` | tap code, two's complement |
| `outp`, `outn` | the summing amplifier's outputs |

Bench `echo_tap` (`benches/blocks/echo_tap.sp`) drives one launch into two summing amplifiers with two slicers each, the tap at code -16 and 15, and takes the tap from the difference of the coded copies, because the tap is linear in its code. The table is from the earlier four-copy bench (codes -16, 0, 15 and off) on the schematic, run with ngspice outside signoff; ss_cold was not run. The two-copy bench gave a step of 1.574 mV, a start of 2.587 UI, a width of 0.969 UI and 27.0 uW at tt, and 1.545 mV and 21.6 uW at ss_cold, in `signoff sim` runs of 169 and 149 CPU seconds (the four-copy bench took about 330).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `step_mv`, pulse of one code at the slicer input (mV) | 1.57 | 1.26 | 2.08 |
| `start_ui`, pulse at half height after the pre-driver input's edge (UI) | 2.59 | 2.39 | 2.71 |
| `width_ui` (UI) | 0.96 | 0.94 | 0.96 |
| `linearity_mv`, code 0 off the line through codes -16 and 15, four-copy bench only (mV) | 0.55 | 0.42 | 1.38 |
| `power_uw` (uW) | 28 | 21 | 33 |

The fit runs the same bench at every corner and gives the model the measured table `tap_step`, the tap's contribution at the slicer input for one code (the mean of a rising and a negated falling own edge). Its fit step reads 1.52 mV a code at tt, 1.04 at ss_hot and 1.91 at ff_cold, because the falling edge's pulse is smaller than the rising one's (by up to 0.64 mV a code at ss_hot).

### Slicer offset

Bench `offset` of the clean-clone `.ci/run` of commit 58aa84a, on the schematics with 20 fixed mismatch seeds at each corner. Offsets are given at the slicer input, the summing amplifier's own offset included. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Residual offset after trim, worst seed and slicer (mV) | 136.6 (seed 3 b) | no figure (66.5 over 15 seeds) | no figure (107.0 over 17 seeds) | 9.80 | 8 or less | pending |
| Offset before trim, worst (mV) | 53.0 | | | 58.0 | | printed (stretch) |
| Seeds with a result | 20 | 15 | 17 | 20 | 20 or more | pending at ss_hot and ss_cold |
| Offset loops that timed out | 1 | | | 0 | | |
| CPU seconds, on a machine loaded by the whole run | 598 | | | 584 | | benchmark |
| CPU minutes of the bench, clean-clone run of commit 5f5d38c | 4.2 | 5.1 | 5.0 | 4.0 | | benchmark |

The clean-clone runs of commits c004da9, ef33360 and 5f5d38c, on the shorter seed decks, gave the same figures. At ss_hot seeds 3, 4, 6, 10 and 20 and at ss_cold seeds 3, 4 and 15 give no threshold, so the bench stops with an error after every other seed has run and the rows have no figure there. At tt the loop of seed 3's slicer b ran to code -31 and timed out, and that slicer's rising and falling thresholds lie at +32.0 and -136.6 mV. The pads sit at the muted driver's common mode, which the driver's steered current moved, and the previous release's run, with the first driver, gave 8.76 mV at tt and 8.50 mV at ff_cold.

Two faults of the slicer set the residual. At tt and ff_cold the trim's carries are not binary in effect: most codes move the threshold by about 3.2 mV, but the step from code 3 to 4 is 7.1 to 9.7 mV and from 7 to 8 is 4.5 to 8.4 mV, and the sign-sign loop, which ends on either side of the threshold, can keep a whole step (`doc/failures/offset-trim-weights.rst`). At the slow corners the slicer keeps its last decision, so its rising and falling thresholds differ by up to 61 mV, and some loops run to a rail and leave no threshold within the ramp (`doc/failures/offset-slicer-memory.rst`). The bench then stops with an error after every seed has run, so the rows have no figure at those corners.

![Slicer offset before and after trim](doc/plots/offset_histogram.png)

The histogram holds both slicers of every seed that gave a result, from the runs in the table (`python3 -m aucbidi.plot_offset` on their `results.csv`); values beyond ±60 mV are drawn in the end bins.

### Clock detector

The clock detector is a `slicer` on the output of the clock lane's summing amplifier copy. It runs at 2 GHz from its own `clock_divider`, whose input is one of this end's four 8 GHz phases (`ck8`, `ck8d`, `ck8b`, `ck8db`, half a UI apart), chosen by `det_phase` through the leaf cell `detector_phase`, so each decision has 250 ps to settle its latch. The leaf cell `summing_short` sits between the pads and the summing copy. While `clock_short` is high its pass gates open the pad legs and tie every input of the copy to its replica leg, so the copy sees no far clock and keeps its common mode, and the detector's zero can be found while the far clock runs. Matching gates that stay on sit in the replica legs, so both summing weights keep their ratio.

| Cell | Ports | Function |
|---|---|---|
| `summing_short` | padp padn repp repn short sinp sinn rinp rinn vdd vss | pass gates into the summing copy, and `short` high ties each input to its replica leg |
| `detector_phase` | ck8 ck8b ck8d ck8db phase1 phase0 sel selb vdd vss | passes `ck8`, `ck8d`, `ck8b` or `ck8db` to `sel` for `phase1 phase0` = 00, 01, 10 or 11 |

#### Detector bench

`aucbidi/detector_bench.py` is the command bench `detector`. It runs the clock lane as built, loaded by one bit-lane's slicers and deserialiser clock inputs, through the 12 mm line to the far-end bench source, and judges the detector as the sequencer uses it: the zero with the summing copy's inputs shorted, the far clock slipping through every phase against every detector phase with the own clock muted (as clock detect listens) and again with it running at code 16 (as the monitor compares), the own residual with the far end matched, and the muted own clock's tail and leak with the far pad open. The zero search decides codes -1, 0 and +1 first and runs its coarse and fine ramps only when that leaves the bracket open. `doc/detector.md` lists its runs and figures, and the bench prints its own `cpu_minutes`.

#### Detector results

Bench `detector` of the clean-clone `.ci/run` of commit 5f5d38c, on the transistor schematics with estimated wire loads and nominal devices. Figures from transistors.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Zero code / zero flag | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | flag 0 | met |
| Static threshold at code 7 (mV) | 28.9 | 29.7 | 30.5 | 25.4 | | |
| False detects, far end matched / pad open, of 4 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | met |
| Far phases missed with the own clock muted, of 16 | 0 | 0 | 0 | 0 | 0 | met |
| Far margin / echo margin (mV) | 20.3 / 14.7 | 9.9 / 15.7 | 22.6 / 11.5 | 34.4 / 4.9 | | stretch |
| Monitor at code 16: far phases missed, margin (mV) | 0, 11.2 | 0, 1.4 | 0, 14.9 | 0, 16.3 | | |
| Muted own clock with the far pad open, largest sample (mV) | 0.7 | 0.5 | 20.9 | 0.8 | | |
| ngspice CPU seconds, on a machine loaded by the whole run | 154 | 148 | 151 | 162 | | benchmark |
| CPU minutes of the bench | 2.6 | 2.5 | 2.5 | 2.7 | | benchmark |

The muted pre-driver carries no clock current, so with the far pad open the muted clock leaves under 1 mV at tt, ss_hot and ff_cold (11.0, 8.3 and 13.4 mV in the run of commit ef33360). The open-pad run mutes the own clock at 1.2 ns. At ss_cold the summing copy then still carries 46 mV of the end's start-up, which decays to about 1 mV by 2.1 ns, and the mute raises the pre-driver's common mode by about 23 mV, which slows that decay for 0.5 ns, so the largest sample there rose from 18.6 to 20.9 mV and the echo margin fell from 17.5 to 11.5 mV (pending row `detector_open_pad_settle`). Listening with the own clock muted takes the own residual out of every detection, so the far clock passes at every phase and the own reflection never does. The monitor, which must compare with the own clock running, keeps 1.4 mV at ss_hot at the reset code 16, and the margin grows with the clock lane's median code. Before this revision, with the own clock running through clock detect and 13 steps of threshold, 3, 10, 4 and 0 far phases were missed and one phase counted the own reflection at ff_cold (`doc/failures/detector-phase-coverage.rst`, `detector-own-clock-muted.rst`). `make detector-seeds` ran 8 mismatch seeds at ss_hot on the sequencer and driver before this release's fixes: no seed missed a far phase with the own clock muted (far margin 6.0 mV at worst), and the monitor missed 1 to 3 phases at seven seeds at code 16.

### Pad benches

Two short benches judge the pad: `swing` for the far-end pad swing and `rloss` for the differential return loss. Both are plain ngspice decks in `benches/pad/`. They hold the bit-lane's launch path as built: a kit inverter that stands in for the last mux rank, then the pre-driver, the driver, both `pad_esd` cells, the replica on the pre-driver outputs, and the summing amplifier with its two slicers. Every device that `spice/bitlane.sp` hangs on `padp` and `padn` is present. The replica sits at code 16, and the common-mode code is 4. The measurement part of each deck is its own file (`swing_measure.sp`, `rloss_measure.sp`), so that `tests/test_pad_benches.py` can run the same lines on known circuits.

`swing` starts from the operating point with the end sending zeros. It then sends 32 ones and 32 zeros through the 12 mm line into a silent matched far end, which is 50 ohm a leg to 0.35 V with 150 fF of pad. The far pad's differential level is averaged over 4 UI, ending 1 UI before the end of each run, and `far_pad_mvppd` is the level in the ones less the level in the zeros. A pad that moves the wrong way therefore reads negative. At tt the level after 16 bits is within 1.2 % of its level after 32 bits.

`rloss` holds the driver's input high, then low, through the pre-driver at its DC operating point. It drives the pads from a differential port of 50 ohm a leg, biased at the far end's mid level of 0.35 V, and sweeps from 10 MHz to 8 GHz at 100 points a decade. Below 100 MHz the response is flat. The figure is the mixed-mode Sdd11 of the two 50 ohm legs, which is what a differential wave on the line sees. When the legs are balanced, it equals (Zdd - 100) / (Zdd + 100). `high_db` and `low_db` are the worst (largest) value over the sweep. The bench refuses to print them unless the pad's DC level follows the state it was given, by at least 20 mV each way.

Sending a one and sending a zero are mirror images of each other, so Sdd11 is the same in both states. The two figures differ only when the legs are built differently.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Far pad swing after 32 equal bits (mVppd) | 270.8 | 207.9 | 212.9 | 333.3 | 200 or more | met |
| Launch at this end's pad, same windows (mVppd) | 290.3 | 222.9 | 228.3 | 357.4 | | |
| Worst differential return loss, 10 MHz to 8 GHz, driver high (dB) | -15.00 | -14.25 | -11.97 | -13.62 | -10 or less | met |
| Worst differential return loss, 10 MHz to 8 GHz, driver low (dB) | -15.00 | -14.25 | -11.97 | -13.62 | -10 or less | met |
| Frequency of the worst return loss (GHz) | 8 | 8 | 8 | 0.01 | | |

The figures come from the benches `swing` and `rloss` of the clean-clone `.ci/run` of commit 5f5d38c, on the transistor schematics with estimated wire loads. No layout exists. The pre-driver's balanced mute adds drain capacitance to the follower gates, which moved the return loss by up to 0.07 dB against the run of commit 9a6e373 and left the swing within 0.01 mVppd. The swing bench simulates 68 UI: a lead-in of 4 UI and 64 bits. Each bench takes under 20 CPU seconds a corner.

The driver's steered current on a constant-gm bias keeps the high leg from starving at ss_cold, where the first cut read 413 ohm, a far pad swing of 191.9 mVppd and a return loss of -4.34 dB. The legs are now 38 ohm at tt and 33 to 34 ohm at ff_cold, under the 45 to 55 ohm the driver bench aims at, which costs return loss at low frequency at ff_cold but stays 3.6 dB inside the limit (`doc/failures/driver-gated-steering.rst`).

### Block benches

Each block bench run by `signoff sim signoff/aucbidi.toml BENCH --corner CORNER` while the designs were worked on; the driver rows are from the driver of this release, with its steered current (headroom of the cross-coupled sources), and the other rows from the blocks as they stand in it. `signoff run` does not run them, because no row of the specification uses them. Figures from block benches.

| Bench, figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| driver, current-source headroom, far end driving a one (mV) | 171 | 195 | 152 | 150 | 100 or more (R4) |
| driver, launch on long runs (mVppd) | 285 | 218 | 223 | 354 | 215 or more |
| driver, output impedance high / low leg (ohm) | 38.0 / 38.0 | 43.1 / 43.6 | 59.4 / 46.2 | 33.0 / 34.0 | 45 to 55 |
| driver, edge 20-80 % (ps) | 19.0 | 21.2 | 21.7 | 16.9 | 15 or less |
| driver and pre-driver power (mW) | 4.70 | 4.38 | 2.61 | 5.61 | 4.5 at tt |
| replica, mid-run balance code | 12 | 21 | 18 | 5 | inside 0 to 31 |
| replica, launch move to either end of the code range, up / down (%) | 23.6 / 22.1 | 42.0 / 11.9 | 43.7 / 16.8 | 10.1 / 29.5 | 7 / 8 or more (U6) |
| replica, edge skew against the pad, positive when later (ps) | +0.68 | +2.49 | -1.00 | -0.93 | 0 (T8) |
| clock_buffer, delay (ps) | 7.4 | 14.1 | 13.6 | 2.2 | 20 or less (R1) |
| clock_buffer, duty-cycle error (ps) | 0.09 | 0.32 | 0.22 | 0.28 | 3 or less |
| tx_mux2, 8:1 tree errors | 0 | 0 | 0 | 0 | 0 |
| tx_mux2, launch copy delay (ps) | 7.5 | 10.8 | 9.8 | 5.3 | the buffer delay |
| sum_amp, net gain | 0.92 | 0.75 | 0.92 | 1.06 | 0.9 to 1.1 |
| sum_amp, bandwidth into two slicers (GHz) | 25.8 | 24.4 | 22.7 | 28.1 | 12 or more |
| sum_amp, output common mode (mV) | 451 | 400 | 473 | 505 | 400 to 550 |
| sum_amp, linearity error over 450 mVppd (mV) | 2.9 | 2.6 | 3.6 | 4.0 | 4 or less |
| slicer, clock to q with 10 mV (ps) | 43.5 | no figure | no figure | 32.2 | |
| slicer, trim step / smaller full-code range (mV) | 3.3 / 107 | no figure | no figure | 3.0 / 81 | 3 / 90 |
| deser4 with clock_divider, errors / setup margin (ps) | 0 / 22 | 0 / 38 | 0 / 30 | 0 / 14 | 0 |

The slicer bench prints no figures at ss_hot and ss_cold, where its full negative code never flips within the input ramp. Through the summing amplifier at 8 GHz, as the fit measures it, the slicer's thresholds at large codes depend on its previous decision at ss_hot (code +16: 134.9 mV after zeros, 0.7 mV after ones), because at the amplifier's 400 mV output common mode its decision comes late. A wider tail and reset fixed the slicer bench but not this, and raised the detector's threshold so that the model no longer trained at ss_hot, so it was not kept (`doc/failures/slicer-late-decision.rst`). The summing amplifier still misses its gain at ss_hot, where its pair gain is bounded by the load drop that the output common mode leaves at 0.665 V; six cuts are recorded in `doc/failures/sum_amp-*.rst`.

The transistor lane compares every bit that it simulates. A run of a few hundred bits shows no low error rate: it shows that the lane closes, with the stated eye, at that corner.

### Link budget

`aucbidi/budget.py` turns a corner's fitted model parameters into a statistical eye and a bathtub at a bit error ratio of 1e-12. The channel's mixed-mode S-parameters come from the RLGC values of `aucbidi/channel.py` through scikit-rf. The pulse at the slicer input follows the model's equations (the far launch through the line, the summing gain and pole, and what the replica and the delayed echo tap leave of the own launch at their codes). Every other far bit and every own bit enters as an independent cursor, and the eye adds 2 mV rms of noise at the slicer input, 0.5 ps rms of random jitter and a 3 ps dual-Dirac duty-cycle error, with the threshold one trim step from the eye's middle. The bench `model` prints `margin_ui` (the eye width at 1e-12, worst over the own launch's phase) and `budget_eye_mv` at every corner from its own fit, at the codes that the logic found for bit-lane 0. These are model estimates under the stated noise and jitter, not measured error rates. `doc/budget.md` gives the method, what it leaves out and its tests.

![Bathtub at tt](doc/plots/bathtub.png)

The plot is drawn by `python3 -m aucbidi.plot_bathtub` from `tests/cases/model/tt_params.txt`, the fit at tt on this release's circuits, at replica code 13 and tap code -2, the codes that the logic finds on those parameters. The model bench's table above gives the budget at every corner. It is a model estimate: 0.654 UI and 107.2 mV at 1e-12 at tt, against the stretch row's 0.2 UI.

### Logic flow

Bench `flow` (`python3 -m aucbidi.flow_bench`, `make flow`) runs the logic through the kit's stock OpenROAD flow on asap7, from synthesis on the slow Liberty to the routed layout and its final report at the slow and fast library corners (SS at 0.63 V and 100 °C, FF at 0.77 V and 0 °C, the kit's corners, not the IP's). The constraints (`flow/constraint.sdc`) define the word clock (1 GHz), the serialiser clock (2 GHz) and the receive clock (2 GHz) on their own ports, give each port a fifth of its period outside the logic, and derate cell and net delays by 5 % early and late. The bench reads every figure from the flow's own reports, including the clock periods and the derate, which it measures as the ratio of the worst register path's arrival with and without the derate. `doc/flow.md` describes the configuration, the crossings and the figures.

Bench `flow` of the clean-clone `.ci/run` of commit 8659294, on the logic of this release, on four threads while the other benches shared the machine. Figures from the routed layout with OpenRCX parasitics. The logic of the previous release, in the clean-clone run of commit c004da9, gave the figures in brackets.

| Figure | Value | Limit |
|---|---|---|
| Violations, DRC after routing plus antenna nets | 0 (0) | 0 |
| Worst setup slack, slow / fast (ns) | 0.026 / 0.180 (0.024 / 0.179) | 0 or more |
| Worst hold slack, slow / fast (ns) | 0.041 / 0.016 (0.036 / 0.017) | 0 or more |
| Derate, measured (%) | 5.0 (5.0) | 5 or more |
| Periods read from the flow, word / serialiser / receive (ns) | 1 / 0.5 / 0.5 | |
| Cells after synthesis, core utilisation | 13,781, 30 % (16,014, 30 %) | 15,000 cells (architecture budget) |
| Wall time, CPU time of the flow | 22.9 minutes, 42.5 CPU minutes (32.6 minutes, 119.7 CPU minutes) | 15 minutes, 60 CPU minutes (architecture budget) |

The logic shrank by sharing: one PRBS7 lock and bit counter serve every bit-lane, each error counter is 16 bits and saturates, one latency search unit serves the bit-lanes in turn, each bit-lane launches its calibration runs late by its own round trip so that the calibration units read fixed bit positions, one reversal count per slicer serves the offset, echo and tap loops, and the register, FIFO and latency-search reads are gated per source. The receive FIFO holds three entries. Detailed routing takes most of the flow's time. Global routing keeps its signal wires mostly off M2 and M3 (capacity cut by 70 % and 40 %), which leaves about a quarter fewer conflicts after the first detailed pass, but the router's first two passes each cost about 30 CPU minutes whatever the count, so the flow still misses its budget (failure note `doc/failures/flow-route-time.rst`). Timing closed on the kit's low-threshold cells with yosys's Brent-Kung adder map, and with the port budgets counted from the built clock tree (failure notes `doc/failures/flow-*.rst`).

### Wire loads

No analog block is drawn, because the kit has no analog layout here. The schematics carry estimated wire loads, as capacitors whose schematic comment says "wire" (0.15 fF on a local net, 2 fF across the slice, scaled by `cscale`). In place of an extracted layout, `make wireload` (`python3 -m aucbidi.wireload`) copies the netlists with every wire load on the driver's and summing amplifier's nets doubled (pads, follower sources, summing nodes and outputs, and the wire loads of the pre-driver, replica, echo tap and `summing_short` on the nets they share with those two) and reruns `lane`, `swing`, `rloss` and `offset` at every locked corner through `signoff sim -D netlists=build/wireload/xschem`. `doc/wireload.md` lists every doubled capacitor and holds the whole table.

The lane and offset figures below are from the design before the driver's steered current (commit b40d8f7, the tt and ss_cold lanes with its logic, the ss_hot and ff_cold lanes with a later detector threshold in the logic), against the clean-clone run of commit 61dc305 of the same circuits. The swing and return-loss figures are on this release's driver (commit 9a6e373), normal and doubled, through `signoff sim` at each corner. Figures from transistors on the schematic.

| Figure, normal → doubled | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bit errors, 264 bits each way | 0 → 0 | 0 → 0 | 43 → 41 | 0 → 0 |
| Eye height (mV) | 102.1 → 99.7 | 84.1 → 88.4 | 154.2 → 150.7 | 120.4 → 118.3 |
| Eye width (UI) | 0.722 → 0.722 | 0.815 → 0.814 | 0.812 → 0.793 | 0.841 → 0.837 |
| Residual echo, worst phase (mV) | 17.4 → 17.6 | 15.6 → 14.8 | 11.4 → 11.3 | 23.6 → 23.0 |
| Energy (pJ a bit) | 0.528 → 0.528 | 0.439 → 0.439 | 0.292 → 0.292 | 0.682 → 0.682 |
| Residual offset after trim (mV) | 8.76 → 8.76 | no figure | no figure | 8.50 → 8.50 |
| Far pad swing, this release (mVppd) | 270.8 → 270.8 | 207.9 → 207.9 | 212.9 → 212.9 | 333.3 → 333.3 |
| Return loss, high = low, this release (dB) | -15.06 → -14.91 | -14.32 → -14.13 | -12.01 → -11.88 | -13.62 → -13.59 |

Doubling the wire loads moves no margin by more than 4.3 mV or 0.02 UI. On the earlier driver it took the return loss at ss_hot from -10.07 to -9.95 dB, past the -10 dB limit; on this release's driver the return loss keeps 1.9 dB or more to the limit with the loads doubled. The lane and offset rows were not run again on this release's driver.

### Crossed corners

The locked corners pair slow transistors with slow resistors and capacitors at the low supply, and fast transistors with fast passives at the high supply. The specification's ranges (0.7 V ±5 %, -40 to 125 °C, resistors ±15 %, capacitors ±10 %) also allow crossings that no locked corner covers. `make crossed` runs every block bench once at five of them, outside CI, through `signoff sim` with `--at` overrides on a locked corner:

| Crossing | Arguments | Covers |
|---|---|---|
| `ss_cold_high_vdd` | `--corner ss_cold --at vdd=0.735` | slow transistors, cold, at the high supply |
| `ff_hot_low_vdd` | `--corner ff_cold --at temp=125 --at vdd=0.665` | fast transistors, hot, at the low supply |
| `ss_cold_fast_rc` | `--corner ss_cold --at rscale=0.85 --at cscale=0.90` | slow transistors with fast passives |
| `ss_hot_fast_rc` | `--corner ss_hot --at rscale=0.85 --at cscale=0.90` | the same, hot |
| `ff_cold_slow_rc` | `--corner ff_cold --at rscale=1.15 --at cscale=1.10` | fast transistors with slow passives |

The benches and their targets are one table in `aucbidi/crossed.py`. The targets are those of the block bench table above and the specification's limits for `swing`, `rloss`, `offset` and `detector`. A bench that is not in `signoff/aucbidi.toml` when you run is listed as not run. The command runs at most two benches at once, and it runs `offset` and `detector` alone because each runs two simulations of its own. Every run's output stays in `build/crossed/logs/` and `build/crossed/runs/`, and `python3 -m aucbidi.crossed --collect` rebuilds the table from them without simulating. With `--bench NAME` or `--crossing NAME` you rerun part of the set, and the README is left alone until a whole run or a collect.

A run that signoff refuses or that fails shows as `no run` and makes the command exit non-zero. Note that `signoff sim` refuses an `--at` override of a parameter that the bench deck itself never names, even when the cells that the deck includes use it. The decks of `driver` and `deser4` never name `{rscale}`, and those of `clock_buffer`, `slicer` and `rloss` never name `{cscale}`, so these benches have no figures at the three crossings that set the passives. Exit code 1 with a missed specification row still counts as a run, because the figure is printed and the table judges it. Where signoff shortens a long result line (`and 19 more`), the figures of the specification rows are read from the run's `spec/values.csv`.

At the crossings the summing amplifier's gain follows the resistor scale, so it leaves 0.9 to 1.1 at every passive crossing and at `ff_hot_low_vdd`. Slow transistors with fast resistors take the far-end swing under the specification's 200 mVppd. The driver's legs leave 45 to 55 ohm at both supply crossings, and the return loss misses at `ss_cold_high_vdd`. The detector misses far-clock phases wherever it runs and counts the own clock's echo at two crossings. The offset loop leaves far more than 8 mV at `ff_cold_slow_rc`, and the offset bench loses seeds at three crossings. The slicer bench fails at `ss_cold_high_vdd` as it does at ss_cold.

The table below was made on the previous release, before the driver's steered current and clock detect with the own clock muted. On this release's driver, `signoff sim --at` gave legs of 52.1 / 46.1 ohm at ss_cold with 0.735 V and 29.6 / 31.7 ohm at ff with 125 C and 0.665 V, far swings of 275.5 and 265.2 mVppd and return losses of -12.85 and -12.17 dB; the other crossings were not run again.

<!-- crossed corners: start -->
`make crossed` runs each block bench once through `signoff sim` at the 5 crossings below, outside CI, and writes this section. The figures come from the block benches on the schematics with estimated wire loads. A value in bold misses its target. `no run` marks a run that signoff refused or that failed, and `no figure` a figure that the run did not print.

| Crossing | From corner | Process | Supply (V) | Temperature (C) | rscale | cscale |
|---|---|---|---|---|---|---|
| ss_cold_high_vdd | ss_cold | ss | 0.735 | -40 | 1.15 | 1.10 |
| ff_hot_low_vdd | ff_cold | ff | 0.665 | 125 | 0.85 | 0.90 |
| ss_cold_fast_rc | ss_cold | ss | 0.665 | -40 | 0.85 | 0.90 |
| ss_hot_fast_rc | ss_hot | ss | 0.665 | 125 | 0.85 | 0.90 |
| ff_cold_slow_rc | ff_cold | ff | 0.735 | -40 | 1.15 | 1.10 |

| Figure | Target | ss_cold_high_vdd | ff_hot_low_vdd | ss_cold_fast_rc | ss_hot_fast_rc | ff_cold_slow_rc | Misses |
|---|---|---|---|---|---|---|---|
| driver, current-source headroom, far end driving a one (mV) | 100 or more | 124 | 140 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| driver, launch on long runs (mVppd) | 215 or more | 296 | 304 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| driver, output impedance, high leg (ohm) | 45 to 55 | **92.2** | **37.1** | no run | no run | no run | ss_cold_high_vdd, ff_hot_low_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| driver, output impedance, low leg (ohm) | 45 to 55 | **63.0** | **42.6** | no run | no run | no run | ss_cold_high_vdd, ff_hot_low_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| driver, edge 20-80 % (ps) | 15 or less | **22.7** | 14.1 | no run | no run | no run | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| replica, mid-run balance code | 1 to 30, off the rails | 14 | 10 | 9 | 11 | 13 | none |
| replica, launch move to the top of the code range (%) | 7 or more | 28.7 | 20.0 | 23.7 | 24.6 | 24.2 | none |
| replica, launch move to the bottom of the code range (%) | 8 or more | 19.0 | 24.4 | 31.2 | 24.5 | 18.3 | none |
| replica, edge skew against the pad, positive when later (ps) | reported | -2.37 | 2.43 | 1.15 | 3.79 | -2.84 | none |
| sum_amp, net gain | 0.9 to 1.1 | 0.979 | **0.77** | **0.777** | **0.62** | **1.22** | ff_hot_low_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| sum_amp, bandwidth into two slicers (GHz) | 12 or more | 22.4 | 31.5 | 33.4 | 35.6 | 19.3 | none |
| sum_amp, output common mode (mV) | 400 to 550 | 514 | **372** | 478 | 440 | 506 | ff_hot_low_vdd |
| sum_amp, linearity error over 450 mVppd (mV) | 4 or less | 2.90 | **4.41** | 1.72 | 0.904 | **6.77** | ff_hot_low_vdd, ff_cold_slow_rc |
| slicer, trim step (mV) | about 3, reported | no run | 3.02 | no run | no run | no run | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| slicer, smaller full-code trim range (mV) | 90 or more | no run | **69.8** | no run | no run | no run | ss_cold_high_vdd, ff_hot_low_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| slicer, clock to q with 10 mV (ps) | reported | no run | 37.7 | no run | no run | no run | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| deser4, errors | 0 | 0 | 0 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| deser4, setup margin (ps) | reported | 26 | 24 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| clock_buffer, delay (ps) | 20 or less | 8.37 | 6.26 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| clock_buffer, duty-cycle error (ps) | 3 or less | 0.139 | 0.0785 | no run | no run | no run | ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| tx_mux2, 8:1 tree errors | 0 | 0 | 0 | 0 | 0 | 0 | none |
| tx_mux2, launch copy delay (ps) | reported | 7.93 | 7.10 | 10.2 | 10.8 | 5.39 | none |
| swing, far-end pad swing, far end silent (mVppd) | 200 or more | 283 | 289 | **176** | **195** | 363 | ss_cold_fast_rc, ss_hot_fast_rc |
| rloss, return loss, driver high (dB) | -10 or less | **-7.72** | -17.7 | no run | no run | no run | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| rloss, return loss, driver low (dB) | -10 or less | **-7.72** | -17.7 | no run | no run | no run | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| offset, residual offset after trim, worst seed (mV) | 8 or less | no run | 7.69 | no run | no run | **102** | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| offset, offset before trim, worst seed (mV) | reported | no run | 49.1 | no run | no run | 62.2 | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc |
| offset, mismatch seeds | 20 or more | no run | 20 | no run | no run | 20 | ss_cold_high_vdd, ss_cold_fast_rc, ss_hot_fast_rc |
| detector, phases that count the own clock's echo as a clock | 0 | **1** | 0 | 0 | no run | **1** | ss_cold_high_vdd, ss_hot_fast_rc, ff_cold_slow_rc |
| detector, far clock phases of 16 that no detector phase counts | 0 | **4** | **6** | **3** | no run | **3** | ss_cold_high_vdd, ff_hot_low_vdd, ss_cold_fast_rc, ss_hot_fast_rc, ff_cold_slow_rc |
| detector, zero too high for the threshold, or not found | 0 | 0 | 0 | 0 | no run | 0 | ss_hot_fast_rc |
| detector, far clock above the threshold, worst phase (mV) | reported | -15.5 | -18.7 | -1.99 | no run | -4.92 | ss_hot_fast_rc |
| detector, own clock's echo below the threshold (mV) | reported | 3.81 | 5.97 | 29.4 | no run | -37.3 | ss_hot_fast_rc |

Of 60 bench runs, 35 gave figures, 20 failed or were refused and 5 were not run. CPU time 7701 s over all runs, wall time 99 min in 2 sessions, with at most 2 benches at once and the benches that run simulations of their own in parallel (offset, detector) alone.

Not run: echo_tap.
<!-- crossed corners: end -->

### Two dies at different corners

Each end launches its data through a copy of `clock_buffer` and samples on the far end's clock after its own `clock_buffer`. With both ends at one corner the two delays cancel. Across two dies the receiver samples late by its own buffer delay less the sender's copy delay, and no phase trim takes that out. The buffer spreads from 2.6 ps at ff_cold to 14.6 ps at ss_hot, and the copy from 5.3 to 10.8 ps (block benches of this release, 150 mVppd), so a slow receiver samples up to 9.3 ps late behind a fast sender and a fast receiver up to 8.2 ps early behind a slow one.

`make cross` runs the case outside CI and writes `build/crossdie/cross_model.md` and `build/crossdie/cross_lane.md`. On the model, two ends with the logic are fitted each at its own corner (`+params` for end A, `+params_b` for end B) for every ordered pair of corners, the same-corner pairs being the reference. Each pair brings both ends up from reset with slicer mismatch seed 1 and runs PRBS7 on all eight bit-lanes both ways. `tb_model` takes the eye at every slicer over 1,016 bits a bit-lane (eight PRBS7 periods) with all sampling instants moved together by up to one UI each way, and the table gives the worst bit-lane of each direction: the eye height at the actual instants, the width of the open eye through them, and the offset of its centre, positive when the centre is later than the instants. On transistors, the lane runs at ss_hot with the far end's launch and sampling delays from ff_cold and at ff_cold with them from ss_hot, each beside a same-corner run of the same design. The far-end bench model uses one figure for both delays, the far corner's `clock_buffer` delay, so the launch error it applies is the far buffer's and not the far copy's.

| Command | What it does |
|---|---|
| `make cross` | fits the model at every corner (`signoff sim ... model`), runs the 16 pairs, runs the same-corner lane at ss_hot and ff_cold (`signoff sim ... lane`), then each against the opposite corner's far end, and prints both tables |
| `python3 -m aucbidi.cross_die model` or `lane` | one half of it |
| `--jobs N` | N signoff or lane runs at once (default 1); on a loaded machine two at once can pass the lane bench's 40-minute time-out |
| `--reuse` | takes runs already finished in the folder instead of running them again |

With `--jobs 1` the whole target takes about 100 minutes: four model fits of about 10 minutes, two same-corner lane runs of 15 to 20 minutes, and two cross runs that take the model fit of their corner's reference and so last about 12 minutes each. It exits non-zero when any run fails, and it lists every case with bit errors or an eye under the specification's 50 mV.


The transistor figures come from the lane, on the schematics. The ss_hot pair ran on the cut before the clock lane's input short and the slicer's stronger tail, because the model of this release does not reach ready with both ends at ss_hot, so the lane cannot train there. The ff_cold pair ran on this release. Bits are those of one run each.

| Figure | ss_hot, far end ss_hot | ss_hot, far end ff_cold | ff_cold, far end ff_cold | ff_cold, far end ss_hot |
|---|---|---|---|---|
| Far end's buffer delay (ps) | 14.11 | 2.25 | 2.61 | 14.62 |
| This end's `clock_buffer` delay (ps) | 14.11 | 14.11 | 2.61 | 2.61 |
| PRBS7 bit errors, both directions | 2 | 25 | 0 | 0 |
| Errors at this end's slicers / far end's receiver | 0 / 2 | 23 / 0 | 0 / 0 | 0 / 0 |
| Bits compared in each direction | 264 | 264 | 264 | 264 |
| Eye height at the slicer input, at the clock edges (mV) | 85.4 | 76.4 | 105.6 | 86.8 |
| Eye width (UI) | 0.756 | 0.692 (cut) | 0.744 | 0.682 (cut) |
| Sampling offset from the eye centre (UI) | -0.122 | -0.154 (cut) | -0.128 | +0.159 (cut) |
| Far clock phase set from the model's worst case (ps) | 61.47 | 10.83 | 18.36 | 6.35 |

At ss_hot against a fast far end the lane fails: this end's slicers make 23 errors in 280 decisions, although the eye at the clock edges is still 76.4 mV. Moving all instants later in the recorded waveforms closes that eye 12 ps after the edges, while the same-corner eye stays open to 16 ps, so the StrongARM slicers at ss_hot decide between 12 and 16 ps after the clock's mid-supply crossing, and the eye height at the edges overstates the margin. The widths and offsets marked "cut" reach an end of the lane's sweep of plus or minus 0.5 UI. The instants moved by only 4.0 ps against the far data, not by the 11.9 ps between the two far delays, because the far clock's phase against this end's own clock changed with the far delay (the lane places the far end at the model's worst phase, modulo one UI), and the own clock's residue on the shared clock pair moved the received clock by 7.9 ps. At ff_cold against a slow far end the lane carries PRBS7 without error, with 86.8 mV at the clock edges against 105.6 mV at one corner. There the instants moved about 20 ps earlier against the far data, 8 ps more than the delays differ, for the same reason. The cross-die figure of the lane therefore depends on the far clock's phase as much as on the buffer spread.

Figures from the model. Pairs of this release at tt, ss_hot and ff_cold; ss_cold was not fitted.

| End A | End B | Reset to ready (us) | Errors A to B | Errors B to A | Bits each way | Eye A to B (mV) | Width A to B (UI) | Offset A to B (UI) | Eye B to A (mV) | Width B to A (UI) | Offset B to A (UI) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 5.13 | 0 | 0 | 912,768 | 181.3 | 0.939 | -0.034 | 177.3 | 0.938 | -0.033 |
| tt | ss_hot | 5.17 | 0 | 0 | 912,768 | 142.5 | 0.928 | -0.146 | 125.1 | 0.928 | -0.008 |
| tt | ff_cold | 5.13 | 0 | 0 | 912,768 | 203.5 | 0.911 | 0.017 | 224.6 | 0.944 | -0.057 |
| ss_hot | tt | 6.98 | 0 | 0 | 912,768 | 129.1 | 0.930 | -0.011 | 144.5 | 0.922 | -0.148 |
| ss_hot | ss_hot | never (50.00) | | | | | | | | | |
| ss_hot | ff_cold | never (50.00) | | | | | | | | | |
| ff_cold | tt | 5.13 | 0 | 0 | 912,768 | 228.6 | 0.944 | -0.057 | 203.5 | 0.911 | 0.017 |
| ff_cold | ss_hot | never (50.00) | | | | | | | | | |
| ff_cold | ff_cold | 5.13 | 0 | 0 | 912,768 | 258.5 | 0.921 | -0.011 | 258.5 | 0.921 | -0.011 |

The pairs that reach ready carry PRBS7 without error, with eyes of 0.91 to 0.94 UI and centres within 0.15 UI of the instants, so the timing error alone costs the model little. Every pair with an end at ss_hot and the other at ss_hot or ff_cold stops before ready: both ends at ss_hot wait in role confirm with flag bit 7 set. On the cut before the clock lane's input short, ss_hot pairs with itself (100.9 mV, offset -0.12 UI), but an ff_cold end never counts an ss_hot end's clock and stays in clock detect with far-absent set. With the ss_hot end's `through_step` scaled by 1.3 the same pair trains and runs 912,768 bits each way without error; the direction from ff_cold to ss_hot, which the scaling does not touch, then has a 172.5 mV eye, 0.934 UI wide, centred 0.170 UI before the instants. The clock detector's 13-step threshold, in the receiver's trim steps, does not cover the smaller clock that a slow far end launches.

Resizing `clock_buffer` shortened its spread by 1.5 ps at most (see the failure note on the buffer spread), so the buffer is unchanged.

### CI time and CPU

`.ci/run` runs the unit tests beside `signoff run signoff/aucbidi.toml`, which runs every bench that a row uses at every corner that the row names, and then the four planted faults, each of which reruns the bench of its row at every corner. The block benches (`driver`, `replica`, `sum_amp`, `slicer`, `deser4`, `clock_buffer`, `tx_mux2`, `echo_tap`) hold no row, so `signoff run` leaves them out, and you run them with `signoff sim`. Each command bench prints its own CPU time as `cpu_minutes`, the kernel's count of user and system time of the bench and of every process that it ran. The table gives those figures from the clean-clone `.ci/run` of commit a8146e7 on 8 cores with an empty HOME, taken while up to eight benches shared the machine, and the most runs or threads that each bench keeps going at once.

| Bench | tt | ss_hot | ss_cold | ff_cold | Runs or threads at once | Runs in CI | CPU minutes in CI |
|---|---|---|---|---|---|---|---|
| `lane` | 17.0 | 16.3 | 17.3 | 17.4 | 4 (the fit's three beside the timing run), then 2 | once | 68.0 |
| `model` | 4.5 | 4.3 | 4.4 | 4.5 | 3 | twice, the second with the fault `circuit_sum_amp_replica_polarity` (3.8, 4.1, 4.1, 4.0) | 33.6 |
| `offset` | 4.7 | 5.7 | 5.5 | 4.3 | 3 | once | 20.2 |
| `detector` | 2.9 | 2.6 | 2.9 | 3.2 | 2 | once | 11.6 |
| `flow` | 44.0 in 23.8 minutes, no corners | | | | 4 | twice, the second with the fault `layout_derate_per_mille` (40.2 in 13.3 minutes) | 84.2 |
| `logic` | 2.0, no corners | | | | 2 | twice, the second with the fault `logic_offset_sign` (2.5) | 4.6 |
| `swing`, `rloss` (decks, from `signoff sim` runs at tt and ss_cold of commit 260945f's machine) | 0.38, 0.09 | | 0.44, 0.08 | | 1 | `rloss` twice, the second with the fault `circuit_pad_esd_unit` | about 3 |

The whole run took 37 minutes 13 seconds and 226 CPU minutes, as `.ci/run` prints them at its end. `signoff run` judged the specification's rows in 23.9 minutes and the faults in 13.3, and the 576 unit tests passed beside it in 4 minutes 27 seconds. That is within the 90 minutes in which a landing must finish and within the earlier budget of 45 minutes and 240 CPU minutes, and 7.2 minutes over the 30-minute aim (pending row `ci_time`). The clean-clone run of commit 8659294, on the mux tree that sent each byte `d0` first and with the lane's data pins in that order, took 35.7 minutes and 217 CPU minutes, that of commit 5f5d38c, with the flow on eight threads, 30.3 minutes and 218 CPU minutes on the same machine, and that of commit 260945f 72.9 minutes and 509 CPU minutes. Against the run of 260945f every bench took 38 to 50 % of its CPU time, the unchanged offset bench too, so the machine of these runs and not the benches made most of the difference. The runs of 5f5d38c, 8659294 and a8146e7 printed the same lane, model, detector, pad and offset figures.

The flow sets the wall time. `signoff run` starts the runs in the order of the specification's rows, and the locked limits now list the flow's rows first, so the flow starts at once. It ran for 23.8 minutes on four threads beside the lanes, models and offsets, of which detailed routing took 12.4 minutes and 34 CPU minutes, and its run with the layout fault closes the run in another 13.3 minutes. The lanes take 16 to 17.5 CPU minutes each at 1.2 to 1.3 CPU seconds a simulated bit, and the evaluation of their 1,123 transistors takes most of it. Every bench that needs the model fits it in its own run folder, twelve fits of 181 to 232 CPU seconds of ngspice. `doc/failures/ci-time.rst` gives the runs and the attempts.

Against the clean-clone run of commit 260945f the benches differ by the fit's mute run (7 to 10 CPU seconds a fit), the flow's four threads in place of every core, and the locked limits' order of rows. CPU times moved by up to 15 % between clean-clone runs with the same benches on one machine, with its load.

## Using it

You need the tools of the kit flow on your machine: ngspice 45 with OSDI, xschem, Verilator 5, Icarus Verilog, Yosys, Python 3.11, the ASAP7 models under `$PDK_ROOT/asap7`, and `signoff`, the project's sign-off command, which judges the benches against the specification's limits.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics and runs the transistor lane at the typical corner through `signoff sim`, printing its figures |
| `make test` | installs the Python packages, netlists the schematics, runs the unit tests beside `signoff run signoff/aucbidi.toml` at every corner, prints the unit tests' output and the pending list, and fails when either fails |
| `make model` | fits the model to the transistor blocks at the typical corner, brings two model ends up with the logic and runs PRBS7 on all eight bit-lanes |
| `make logic` | runs the logic bench around the model and the Icarus reset test |
| `make plots` | redraws the channel plot, and the eye plot from the last `make lane` run |
| `make crossed` | installs the Python packages, netlists the schematics and runs every block bench at the five crossed corners through `signoff sim`, two at a time, then writes the crossed-corner table into this README; it takes about 85 minutes and exits non-zero when a bench cannot run |
| `make cross` | runs two dies at different corners on the model and on the transistor lane and prints both tables; about 100 minutes |
| `make flow` | runs the logic through the stock OpenROAD flow on asap7 on four threads and prints the flow's figures; 22.9 minutes and 42.5 CPU minutes in the clean-clone CI run of commit 8659294 |
| `make wireload` | reruns the lane, swing, return-loss and offset benches at every corner with the driver's and summing amplifier's wire loads doubled and writes the table into `doc/wireload.md`; about 100 minutes with two ngspice runs at a time |

`make lane CORNER=ss_cold` (or `make model CORNER=ss_cold`) runs another corner. `.ci/run` calls `make test`. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest from PyPI (`requirements.txt`).

## Design

### Files

| Path | Contents |
|---|---|
| `xschem/*.sch` | leaf blocks, one a file, with the reason for each device's size beside it; project symbols `symbols/nfet.sym` and `symbols/pfet.sym` write `l`, `nfin`, `nf` and junction areas |
| `spice/mux8.sp`, `spice/bitlane.sp`, `spice/clocklane.sp`, `spice/end.sp` | hand-written levels above the leaves |
| `spice/channel.sp` | the 12 mm stripline, generated by `python3 -m aucbidi.channel` |
| `benches/blocks/*.sp` | block benches, plain ngspice decks |
| `aucbidi/mismatch.py`, `aucbidi/offset_bench.py`, `benches/offset/seed.sp` | mismatch copies of a cell with a drawn `delvtrand` on every transistor, and the offset bench |
| `aucbidi/detector_bench.py` | the clock detector bench |
| `aucbidi/crossed.py`, `aucbidi/cross_die.py` | the crossed corners and the cross-die pairing, outside CI |
| `aucbidi/budget.py`, `aucbidi/plot_bathtub.py` | the link budget: S-parameters, pulse response, statistical eye and bathtub from a corner's fitted parameters |
| `flow/`, `aucbidi/flow_bench.py` | the stock ORFS flow's design configuration, constraints and report hooks, and the bench `flow` |
| `aucbidi/wireload.py` | the wire-load report |
| `doc/datasheet.md`, `doc/budget.md`, `doc/flow.md`, `doc/wireload.md`, `doc/detector.md` | the datasheet, and the budget, flow, wire-load and clock-detect descriptions in full |
| `benches/pad/swing.sp`, `benches/pad/rloss.sp` | pad benches, with their measurements in `swing_measure.sp` and `rloss_measure.sp` |
| `rtl/*.sv` | the link logic, synthesisable SystemVerilog, top `aucbidi_logic` |
| `model/*.sv` | the real-number model, one block a file, with its own guide in `model/README.md` |
| `aucbidi/fit.py`, `benches/blocks/launch.sp`, `benches/fit/threshold.sp` | the fit of the model's parameters to the transistor blocks at one corner |
| `aucbidi/model_bench.py` | the model bench: fit, Verilator build, bring-up, PRBS7, stuck lane and echo runs |
| `aucbidi/lane.py` | the lane bench: fit and training on the model, the lane deck with the logic's codes, its measurements and the model's eye on the same streams |
| `aucbidi/logic_bench.py`, `benches/logic/*.sv` | the logic bench around the model, the Icarus reset test and small unit benches |
| `tests/cases/model/tt_params.txt` | the typical-corner parameter set of the logic bench, written by `python3 -m aucbidi.fit` (its first line says so), fitted on this release's circuits |
| `tests/faults/*.patch` | planted slips for the `[[fault]]` entries, each saying so in its first lines |
| `aucbidi/measure.py` | waveform measurements (bit alignment, eye, echo, energy) |
| `aucbidi/channel.py`, `aucbidi/farend.py`, `aucbidi/prbs.py` | channel model, far-end source, PRBS7 |
| `signoff/aucbidi.toml` | sign-off configuration, including the locked limits `signoff/aucbidi.limits.toml` |
| `doc/design_review.rst`, `doc/failures/` | design review table and the design failures met, with cause and fix |
| `doc/plots/` | the line's loss (`python3 -m aucbidi.plot_channel`), the slicer-input eye at tt (`python3 -m aucbidi.plot_eye`) and a training trace (`python3 -m aucbidi.plot_training`), each naming its run |

### Leaf blocks

| Block | Ports | Function |
|---|---|---|
| `tx_mux2` | d0 d1 sel selb out outb vdd vss | CMOS 2:1 mux, `out` = d0 while `sel` is high and d1 while it is low; a latch holds d1 through the high phase |
| `predriver` | in inb cm_code2..0 en mute outp outn vdd vss | PMOS pair with resistor loads into a switched common-mode resistor; low level near vss; `mute` moves the tail current to a balanced pair and shorts the outputs |
| `driver` | inp inn en padp padn vdd vss | PMOS source followers with 20 ohm in series, fed by cross-coupled PMOS sources |
| `replica` | inp inn en mute code4..0 outp outn vdd vss | quarter-scale output stage, floating differential load of a coded resistor and an R-C network, 15 fF a leg; a higher code gives a smaller swing |
| `pad_esd` | pad vss | 150 fF a leg |
| `sum_amp` | padp padn repp repn en outp outn vdd vss | resistor summing network lifted towards vdd, into an NMOS pair with resistor loads and a constant-gm tail |
| `slicer` | inp inn clk trim5..0 q qb vdd vss | StrongARM with sign and five-bit capacitor trim on the integrating nodes, driven output latch; `q` = 1 for inp > inn at the rising edge |
| `deser4` | d clk4 clk2 q3..q0 vdd vss | 1:4 deserialiser of transmission-gate flip-flops; q3 holds the oldest bit |
| `clock_buffer` | inp inn clk clkb vdd vss | AC-coupled self-biased inverters, cross-coupled, and a last stage for one lane |
| `clock_divider` | clk clkb clk4 clk2 vdd vss | two toggle stages, no reset; the start state only rotates the word |
| `echo_tap` | even odd ck ckb en mute tap4..tap0 outp outn vdd vss | delayed echo tap: half-rate data retimed by clocked-inverter latches, a code-weighted current switched by the 8 GHz clock into the summing outputs, one UI pulse on each own transition 3 UI after its launching clock edge |
| `summing_short` | padp padn repp repn short sinp sinn rinp rinn vdd vss | pass gates into the clock lane's summing copy; `short` high ties each input to its replica leg |
| `detector_phase` | ck8 ck8b ck8d ck8db phase1 phase0 sel selb vdd vss | passes `ck8`, `ck8d`, `ck8b` or `ck8db` to `sel` for `phase1 phase0` = 00, 01, 10 or 11 |

Every resistor and capacitor is an ideal element scaled by the corner's `rscale` or `cscale`, because the kit has none. Local nets carry 0.15 fF and nets that cross the slice carry 2 fF.

### Channel

The 12 mm line is modelled per leg as 24 symmetric sections of an RLGC ladder, with four parallel R-L branches for the skin effect and three series R-C branches for the dielectric loss, fitted to 3.0 dB of differential loss at 8 GHz and 0.3 dB at DC. Its input impedance with a 50 ohm load is 53.5 ohm at DC, 55.6 ohm at 1 GHz and 50.6 ohm at 8 GHz. The pair is modelled by its odd mode, two uncoupled 50 ohm lines, so common-mode behaviour is not represented. The model is not scaled by the IP's corners. `tests/test_channel.py` checks the loss against scikit-rf, the ngspice AC response against it, and the ngspice pulse response against an FFT of S21.

![Loss of the line](doc/plots/channel_loss.png)

### Forwarded clock timing

Each end launches its clock on the quadrature phase `ck8q`. The final data mux of `mux8` takes its 8 GHz select through a loaded copy of `clock_buffer`, fed from the rail-to-rail clock through a resistive attenuator at the level of the received clock, so the data leaves late by the delay that the far end's `clock_buffer` adds to the clock. The receiver then samples at the eye centre without a trim.

The line's dispersion adds a second term. The 8 GHz clock travels with the line's phase delay at 8 GHz (75 ps), while the centre of the data eye follows the peak of the pulse response, which is later. The lane bench computes this clock-to-data skew from the channel model (`clock_skew` in `aucbidi/lane.py`, 7.4 ps for the 12 mm line) and the transmit clock generator places `ck8q` that much later than quadrature. The far-end model applies the same rule.

### Link logic

The logic in `rtl/` is synthesisable SystemVerilog, one module a file, with `aucbidi_logic` at the top. It runs on the 1 GHz word clock with 16 bits per bit-lane, feeds the mux trees at 2 GHz and takes the deserialisers' words on the receive clock of the clock lane's divider. The receive clock is mesochronous, so the receive gearbox crosses into the word clock through a three-entry FIFO with Gray-coded pointers, whose write pointer is synchronised on `clk_ser` (from the word clock's source) and read every word cycle once started, and nothing in the receive path is reset between the latency search and ready. One latency search unit serves the bit-lanes in turn, and one PRBS7 lock and bit counter serve them all. In the echo and tap steps each bit-lane launches its runs late by 32 bits less its own round trip, so the runs come back in step with the word and every calibration unit reads fixed bit positions.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_word` | in | 1 | 1 GHz word clock |
| `clk_ser` | in | 1 | 2 GHz transmit clock, from the same source as `clk_word` |
| `clk_rx` | in | 1 | 2 GHz receive clock from the clock lane's divider; may stop |
| `rst_n` | in | 1 | asynchronous reset, released synchronously in each clock domain |
| `role_strap` | in | 1 | reset value of the role, 0 for role A |
| `reg_write`, `reg_address`, `reg_write_data`, `reg_read_data` | in, in, in, out | 1, 8, 32, 32 | register port on `clk_word`; reads are combinational and have no side effects |
| `tx_data`, `rx_data` | in, out | 8 x 16 | core data on `clk_word`, bit 15 first; `rx_data` reads zero while the receive FIFO holds no word |
| `tx_d` | out | 8 x 8 | mux tree inputs on `clk_ser`, d7 sent first |
| `rx_d` | in | 8 x 8 | deserialiser outputs on `clk_rx`, rx7 the oldest bit, odd bits from slicer a |
| `lane_en`, `lane_mute`, `lane_rmute` | out | 8 each | bias, data mute and replica mute of every bit-lane |
| `cm_code` | out | 3 | pre-driver common-mode code |
| `code`, `tap_code` | out | 8 x 5 each | replica load code (0 to 31) and delayed echo tap code (two's complement) |
| `trim_a`, `trim_b` | out | 8 x 6 each | slicer trims, sign and magnitude, bit 5 set raises the threshold |
| `clock_en`, `clock_mute`, `clock_rmute`, `clock_code` | out | 1, 1, 1, 5 | clock lane controls; reset values biased, muted and replica on |
| `clock_short` | out | 1 | shorts the clock lane summing copy's inputs for the detector zero |
| `det`, `det_phase`, `trim_d` | in, out, out | 1, 2, 6 | detector decision, its 8 GHz sampling phase and its trim |
| `ready`, `flag` | out | 1 each | link ready, and any failure flag |

The registers are 32 bits wide and word addressed.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] mode (0 full duplex, 1 transmit-only, 2 receive-only, 3 power-down), [2] role (reset from `role_strap`), [3] start (reset 1), [4] PRBS7 on every bit-lane after ready, [5] restart (write 1), [6] tap enable (reset 1) |
| 0x01 | STATUS | ro | [3:0] sequencer state, [4] ready, [5] far end absent, [6] clock present, [7] any flag, [15:8] failed bit-lanes |
| 0x02 | FLAGS | ro, write 1 to clear | [0] detector zero, [1] offset time-out, [2] far end active in the quiet check, [3] latency time-out, [4] echo time-out, [5] tap time-out, [6] slot overrun, [7] repeated restarts |
| 0x03 | OVERRIDE | rw | [0] replica codes, [1] tap codes, [2] slicer trims, [3] detector trim, [4] clock lane code; a set bit drives the code from its register and skips its loop |
| 0x04 | CM_CODE | rw | [2:0] pre-driver common-mode code, reset 4 |
| 0x05 | DETECT | rw | [5:0] detector trim (read: in use, write: override), [13:8] detector zero found (read only) |
| 0x06 | CLOCK_CODE | rw | [4:0] clock lane replica code (read: in use, write: override) |
| 0x08 + lane | LANE_CODES | rw | [4:0] replica code, [12:8] tap code, [21:16] trim a, [29:24] trim b (read: in use, write: loads the lane's loops, held while the OVERRIDE bit is set) |
| 0x10 + lane | PRBS_ERRORS | ro | [15:0] PRBS7 bit errors since the last clear, saturating |
| 0x18 + lane | PRBS_BITS | ro | PRBS7 bits checked on each bit-lane since the last clear, in steps of 16, saturating; one count shared by every bit-lane, counted once all bit-lanes have locked |
| 0x20 | CLEAR | wo | any write clears the PRBS7 counters |
| 0x28 + lane | LANE_LATENCY | ro | round-trip offset found by the latency search, in bits |
| 0x30 | CALIB_CYCLES | ro | word clock cycles from reset release to ready, saturating at 20 bits |

#### Bring-up

After reset the sequencer steps through the states below. Clock detect has no failure time-out, because the far end may come up much later. Every later step has a time-out that sets its own flag, and with both ends reset together the longest path, with every time-out taken, ends 8,901 word cycles after reset, within the specification's 10 us. The sequencer refuses to elaborate with parameters that break that bound or the orderings that listening needs.

| State | Step | Length or time-out (word cycles) |
|---|---|---|
| 1 | bias settle | 64 |
| 2 | detector zero: the summing copy's inputs are shorted, the detector trim steps by sign-sign to its zero, then 7 steps of threshold (28.9 mV at the slicer input at tt) are added; a zero too high to take the whole threshold flags too | 640 |
| 3 | clock detect, listening only with the own clock muted: role B stays muted and scans the four detector phases, 37 cycles each (56 passes of 64 samples); role A, after a quiet of 2,400 cycles that follows every restart, calls with its clock for 74 cycles between listen windows; far-absent is shown after 2,048 | none |
| 4 | role confirm: role B replies with its clock for 600 cycles and listens; role A runs 640 cycles more and mutes for a 96-cycle marker, which role B accepts as an absence of 80 to 112 cycles and which starts both slots | 1,400 for role B |
| 5 | the other end's slot, data muted and clock running | |
| 6 to 10 | own slot of 2,200 cycles: offset loop, quiet check, latency search, echo loop, tap loop | 700, about 90, 300, 600, 500 |
| 11 | wait for both slots to end; in the 100-cycle guard after slot A each end mutes and listens once, and a failed window returns it to clock detect; a flagged end stays here, muted, until a restart | |
| 12 | ready; the loss-of-clock monitor returns to clock detect after four failed windows of 21 cycles | |
| 13 | power-down | |

Clock detect never compares a detector sample while the own clock runs, so the own clock's residual and its reflection from an open far pad cannot pass for a far clock. After its own slot an end must keep its clock running, because the far end samples on it, so the loss-of-clock monitor compares with the own clock on at the clock lane's median code. It tries one phase for 16 cycles, tries a passing phase once more before moving on, and declares the far clock lost after four failed windows in a row. `doc/detector.md` describes the calls, the reply, the marker, the guard listens and the monitor in full, with their timing.

In the offset loop both ends are silent and each slicer's trim steps by sign-sign on the majority of its decisions until the sign has reversed three times. The quiet check moves each trim three codes each way and flags an active far end when fewer than 99 % of the decisions stay constant. The latency search sends runs of 16 ones and 16 zeros with the replica muted and finds the round trip by correlation, for any offset from 0 to 31 bits. The echo loop keeps sending the runs, steps each replica code by sign-sign on the decisions 5 to 12 bits into each run, and the tap loop then steps the tap code on the decision one round trip after each edge. The round trip lands two or three bits after the edge depending on the sampling phase, so two probes with the tap at its ends pick the bit that responds before the loop starts. The clock lane takes the median of the eight replica codes.

Trims are kept across mode changes, because the offset is static while the driver and replica stay biased. Changes among full duplex, transmit-only and receive-only take effect at once and never retrain. In receive-only mode the driver and replica stay biased and muted, so the pair stays terminated and the summing nodes keep their operating point. Power-down removes the data lanes' bias, but the clock lane stays biased and muted, so the clock pair stays terminated. Leaving power-down reruns the sequence from bias settle. An end that restarts first stops its clock, so the other end drops to clock detect and both pass through the slots again. Each return to bias settle or clock detect after a clock was accepted and before ready is counted, and the fourth raises the repeated-restarts flag. Far-absent means that no far clock was heard: the far end is absent, in reset, powered down or strapped to the same role. A far end that restarts during the slots is noticed in the guard listens or by the monitor, and the link is up again within 11,201 cycles, but a step that the restart starved of the far clock keeps its sticky flag, and that end waits for a restart by register.

![Training of end A, bit-lane 0, on the model at tt](doc/plots/training_tt.png)

The trace above is from the model with the typical-corner parameters of `tests/cases/model/tt_params.txt`, two ends from reset with mismatch seed 1 (`tb_model +run=echo +seed=1 +trace=...`). It shows the codes and trims of end A's bit-lane 0, the sequencer's state and the flags against time: the offset loop, the quiet check, the replica code and then the tap code in end A's slot, and ready after end B's slot.

### Real-number model

The model in `model/` runs one or two whole ends, eight bit-lanes and the clock lane each, in SystemVerilog with real numbers, with the real logic in every end. The analog path is linear up to the slicer, so the slicer input is built by superposition of step responses on a grid of a sixteenth of a UI: the own launch at the pad (with the far pad's reflection in it), less the replica at its code and the delayed echo tap, through the summing amplifier's gain and pole, plus the far end's launch through the line and the amplifier's offset. Slicers add a fixed-seed offset draw and the threshold of their trim. `model/README.md` gives the equations, the timing, the knobs and the assertions.

Every parameter comes from the transistor blocks at the corner the bench runs, measured in the same command by `aucbidi/fit.py`: one launch run (pre-driver, driver, pads, replica, summing amplifier into two slicers, the 12 mm line and a silent matched far end) that steps the own data at replica code 16 and again at codes 0, 8, 24 and 31 in turn, and then steps the far-end bench source into the line, slicer thresholds at seven trim codes through the summing amplifier in one run, whose pad sweeps (40, 6 and then 1.04 mV of pad a decision, up and down, after and before a run of ones) stop at each flip, the `clock_buffer` and `tx_mux2` benches for the buffer and launch copy delays, and a mute run with both ends muted through the line, the far end a muted copy of the launch, for the level that a muted driver leaves (`mute_symbol`). The slicer offset's sigma comes from the specification's mismatch on the slicer's and the summing amplifier's input pairs. The tap's contribution at the slicer input for one code comes from the `echo_tap` bench, the mean of a rising and a negated falling own edge.

The model is built with Verilator. Two ends from reset to ready and 100,000 bits a bit-lane each way take about two CPU seconds.

### Offset bench

`aucbidi/offset_bench.py` is the command bench `offset`. For each of seeds 1 to 20 it copies the summing amplifier and the slicer from the corner's netlist, one slicer copy each for slicers a and b, and gives every transistor an instance parameter `delvtrand` drawn from a normal distribution with a sigma of 25 mV over the square root of its fin count (`nfin` times `nf`). The draws come from numpy's `default_rng(seed)` in netlist order, the summing amplifier first and then slicers a and b, so a seed has the same mismatch at every corner. `aucbidi/mismatch.py` makes the copies.

Each seed runs one deck, `benches/offset/seed.sp`: the summing amplifier into slicers a and b on opposite phases of an 8 GHz clock from kit inverters, each slicer output loaded by a kit inverter in place of its deserialiser. The pad pair sits at the muted lane's pad common mode behind 25 ohm (driver and line in parallel), and the replica inputs at the muted replica's common mode behind 100 ohm. A short muted launch run at the same corner (`benches/blocks/launch.sp`, far end silent) gives both levels. The muted pre-driver balances its outputs, so the pads carry no difference, and the bench's log prints what the run leaves.

The deck runs the offset loop of the link logic in one transient. Both trims start at code 0. Each step sets the trims, lets one precharge phase pass and takes one decision from each slicer with the pad at zero, and each trim steps up on a one and down on a zero until its direction has reversed three times, within 46 steps (the loop's 700-cycle time-out at 15 cycles a step). One decision stands for the logic's majority of 32, because the transient has no noise. The bench replays every logged step against the logic's sign-sign rule and reads every decision again from the waveforms.

At the trims found, the pad ramps up and then down through both thresholds, ±10 mV at the slicer input at about 1 mV a decision, and the deck repeats a ramp at ±104 mV (about 4 mV a decision) when a slicer does not cross it. The rising ramp holds its start level for two decisions first, and the first falling ramp starts from the level where the rising one ended. With the trims at code 0 a third ramp measures the offset before trim at about 2 mV a decision. A threshold is the pad input halfway between the last zero and the first one, times the summing amplifier's gain fitted on the same run from the summing output just before each clock edge, which refers it to the slicer input, where the eye and the 3 mV trim step are measured. The offset after trim is the rising or the falling threshold, whichever is further from zero, because the slicer can keep its last decision, and the loop's last decision at the final code must agree with those thresholds.

| Figure | Meaning |
|---|---|
| `residual_mv` | largest offset after trim over every seed and both slicers |
| `pretrim_mv` | largest offset before trim |
| `seeds` | seeds measured, each with both slicers |
| `loop_timeouts` | slicer loops that did not finish within 46 steps |
| `cpu_seconds` | ngspice CPU time of the bench, the muted launch run included |
| `cpu_minutes` | the kernel's count of user and system time of the bench and every process it ran, printed also when the bench fails |

A seed without a threshold makes the bench exit with an error once every other seed has run, and no figure is printed. A seed whose wide ramp still misses a threshold stops after that ramp, because it can give no figure. A seed whose run stops on a too small time step runs once more with a 1 ps limit. The deck uses the 2 ps step limit of the project's other decks, because 4 ps changed the loops' outcome (doc/failures/offset-time-step.rst). The bench writes each seed's codes and thresholds to `results.csv` in its run folder.

For work outside `signoff`, `--seed N` runs one seed (0 for no mismatch), `--hold A B` holds the trims at fixed codes and skips the loop, `--full-loads` loads the slicers with two `deser4` and a `clock_divider`, and `OFFSET_JOBS` sets the concurrent ngspice runs (3 by default). With the full loads, seed 1 at tt found the same trims (+2 and 0), the same rising thresholds within 0.01 mV and falling thresholds within 0.52 mV, under one ramp step, for 111 CPU seconds against 29.

### Lane bench

`aucbidi/lane.py` is the command bench `lane`. At each corner it:

1. times the own launch on transistors with a short run of the lane deck with the far end silent, while it fits the model to the transistor blocks at the corner as the model bench does, and then builds the model;
2. builds both model tops at `-O0`, because the lane's model runs are short and the build costs more than they do (they print the same as at `-Os`);
3. brings two model ends up with the logic, without slicer mismatch because the transistor lane has none, and takes the codes of end A's bit-lane 0 (replica code, both slicer trims and the detector trim);
4. sweeps all 127 alignments of the near and far PRBS7 and the 16 sub-phases of the far clock on the model, and places the far end at the worst one by rotating its PRBS7 and moving its phase;
5. runs the whole end, one bit-lane and the clock lane, through pads and two channels against the far-end model with those codes, as two runs side by side, each after 3 ns to settle (the driver's bias settles in about 2 ns). The silent run holds 127 UI with the far end silent, one PRBS7 period, so that every history of the near bits reaches the summing node once, far longer than the echo's memory (the far pad's round trip is about 2.6 UI). The duplex run rotates the near stream by 112 bits and starts the far end 112 UI sooner, so that the near bits, the transmit clocks and the far stream reach every instant of its 290 UI of full duplex as they would after the whole silent span;
6. compares both directions, measures the eye, the residual echo and the energy, and runs the model's lane on the same streams, far start and codes for its eye.

The transmit word (PRBS7, seed 0x7F) enters the logic's transmit gearbox as `tx_data` words, bit 15 first: `rtl/tx_gearbox.sv` runs on Icarus (`benches/lane/gearbox_source.sv`) in the run's folder, and its `tx_d` bytes drive the data pins, `d7` with the first bit of each byte, as the logic drives them. The data pins come from PWL sources of those bytes and the transmit clocks from rail-to-rail sine sources, each through a kit inverter, so the IP sees real edges. A sine adds no breakpoints to the transient, which would otherwise shorten its steps. The decks integrate with gear at `reltol=1e-3` on the KLU solver with a 2 ps step limit, because a 2.5 ps limit read the eye at tt 1.3 mV low. Every deck powers up from zero with the supplies ramped over 100 ps, because the operating point of the whole end does not converge at the cold corners. The far end sends PRBS7 from seed 0x1D. The figures printed are:

| Figure | Meaning |
|---|---|
| `replica_code`, `trim_a`, `trim_b`, `detect_trim` | codes the logic found on the model, used by the transistor lane (trims signed) |
| `model_worst_eye_mv` | the model's eye at its worst alignment and phase |
| `bit_errors` | errors of both directions together: this end's deserialised words against the far end's PRBS7, and the far end's ideal receiver against this end's PRBS7, each after an alignment search |
| `bits_each_way` | bits compared in the shorter of the two directions, in full duplex |
| `eye_height_mv` | inner eye at the slicer input, at the actual slicer clock edges (min of the ones less max of the zeros) |
| `eye_width_ui` | width of the open eye when every sampling instant moves together |
| `sampling_offset_ui` | offset of the eye centre from the actual instants, positive when the centre is later |
| `residual_echo_mv` | largest slicer input while the far end is silent, over every sampling phase in the UI, because the far clock's phase against this end's data is free in a real link |
| `residual_echo_instants_mv` | the same at the actual sampling instants of this run |
| `energy_pj` | energy of the end per bit sent, from supply currents grouped by block, with the clock lane's transmit path at an eighth |
| `model_eye_height_mv`, `model_eye_error_pct` | the model's eye on the same streams, start and codes, and its error against the transistor eye |
| `cpu_seconds_per_bit` | ngspice CPU time of the silent and duplex runs together per simulated bit |

Each run lives in its own folder under `build/signoff`, with one ngspice thread and fixed seeds.

### Model bench

`aucbidi/model_bench.py` is the command bench `model`. At each corner it fits the model and prints `mute_shift_mv`, the size of the level that the muted launch of both ends leaves at the slicer input against its level with data running, from the fit's transistor runs (row `mute_shift`, 1 mV at most), and `mute_level_mv`, the signed level that the model adds with both ends muted. It then builds the model with the logic and runs two ends from reset: bring-up and then PRBS7 in full duplex on all eight bit-lanes until each has counted 100,000 bits each way, a run with one slicer's offset far beyond its trim range (bit-lane 5 of end A), and the residual echo with and without the delayed tap. It prints `calibration_us` (reset to ready, the later of both ends), `stuck_flagged` (1 when the stuck bit-lane timed out with its flag), `bit_errors` and `bits_each_way` (over all eight bit-lanes), the codes of end A's bit-lane 0, `echo_with_tap_mv`, `echo_without_tap_mv`, `echo_far_pad_mv` (the part of the echo later than 1.5 UI after the edge) and `model_cpu_seconds_per_bit`. The model's bit counts prove no error rate: they show that the trained link carries data at the corner's fitted responses, which hold no noise or jitter. A link that does not reach ready within 50 us prints the 50 us it waited as `calibration_us`, and no bit figures, so its rows fail.

### Logic bench

`aucbidi/logic_bench.py` is the command bench `logic`. It builds `benches/logic/tb_logic.sv` with the two-end model once and runs each case as its own run, printing its name and result as it goes, then `failures`. It then runs the reset test in Icarus, which holds reset with every clock running, checks every output bit and every register for X or Z during and after reset, and prints `reset_unknowns`. The bench uses the committed typical-corner parameters, because the sequences it checks do not depend on the corner.

| Case | What must happen |
|---|---|
| `bring_up` | both ends reach ready with no flag, codes inside their ranges, and neither end sends data in the other's slot |
| `roles_swapped` | the same with the roles exchanged by register |
| `same_roles_a`, `same_roles_a_apart`, `same_roles_b` | both ends set to one role, together or 0.5 us apart: neither goes ready; two role B ends stay in clock detect and show far-absent with no flag, and each role A end shows far-absent or a flag |
| `late_reset_2us`, `late_reset_20us` | end B leaves reset late; both reach ready with no flag |
| `held_in_reset` | end B stays in reset; end A shows far-absent, never ready and no flag |
| `restart_while_ready` | a restart of either end after ready brings both back to ready |
| `latency_00` to `latency_31` | every round-trip offset from 0 to 31 bits, with rotated receive words, reaches ready with no flag |
| `far_active` | a far end that sends PRBS7 from reset is flagged by the quiet check, and neither end goes ready |
| `far_clock_missing` | no far end at all: far-absent, no ready and no failure flag |
| `own_clock_echo` | the own clock's echo alone never passes the detector |
| `own_echo_large` | far end absent, end A at clock code 4 with its threshold 2 steps over its zero: the own clock passes while it runs, and end A still never leaves clock detect and shows far-absent |
| `residual_phase_0` to `residual_phase_7` | end B's clock at every offset against end A's four detector phases, both clock codes held at 4 until a clock is accepted: both ends accept a clock and reach ready within 10 us with clean PRBS7 |
| `mode_changes` | changes among full duplex, transmit-only and receive-only keep every code and raise no flag; power-down keeps the clock lane biased and muted, and leaving it retrains with every trim within one step of its value |
| `far_power_down` | end B in power-down for 100 us after ready; both ready again afterwards with no flag |
| `detector_offset` | 25 mV of extra offset on end A's summing copy and detector is found before the threshold is added |
| `stuck` | a slicer offset beyond the trim range times out its offset step with its flag |
| `marker_false_clock` | end A falsely hears a far clock in its marker: it returns to clock detect, end B does not take the abort for a marker, and both reach ready |
| `marker_long_absence` | end B's detector loses the far clock for 130 cycles before the marker: end B does not start its slots early |
| `restart_a_in_slot`, `restart_b_in_slot` | one end restarts in slot A: the other end notices it in a guard listen or by its monitor, and the link comes up again (after a restart by register of a flagged end) |
| `monitor_short_loss` | the far clock passes on one phase only and drops for 14 cycles: the monitor stays on that phase and the end stays ready |

### Planted faults

Each `[[fault]]` of `signoff/aucbidi.toml` applies a patch from `tests/faults/` to a copy of the project, and the row it names must then fail.

| Fault | Slip | Caught by |
|---|---|---|
| `logic_offset_sign` | the offset loop steps each slicer trim the wrong way, so every trim runs to a rail | `logic.failures` |
| `circuit_pad_esd_unit` | the `pad_esd` capacitor is entered as 150 pF instead of 150 fF a leg | `rloss.low_db`, which reads about 0 dB at every corner with the slip |
| `circuit_sum_amp_replica_polarity` | the summing network's replica resistors take the opposite replica legs, so the replica adds to the pad | `model.calibration_us` at every corner: the fit carries the slip into the model, whose ends never reach ready |
| `layout_derate_per_mille` | the flow's on-chip variation derate is typed as 0.995 and 1.005, half a percent instead of 5 % | `flow.derate_pct`, which the flow's own timing measures at 0.5 % |

## Status

Every row, bench, cell and fault of the specification is built. The logic brings two model ends up within 10 us of reset at every corner and carries PRBS7 on all eight bit-lanes without error, the transistor lane runs with the codes it found, the logic goes through the stock OpenROAD flow, the budget estimates the margins, and the datasheet (`doc/datasheet.md`) ships with the model. `signoff run` ends `SIGNOFF OPEN`, and `signoff/pending` lists, with a reason each, every row that is not met. Only a last line of `SIGNOFF PASS` is signed off. In short:

- Met at every corner: the model rows (calibration time, the stuck bit-lane's flag, PRBS7 and bit count), the logic bench and the reset test, the transistor eye height, eye width, bit count and residual echo, the far-end swing and the return loss, the clock detector's rows, the muted launch's level against data mode (`mute_shift`), and at tt the transistor lane's PRBS7 and the energy. The flow's rows are met on the logic of this release.
- Open: 2 errors in 264 bits at the far end's receiver at ss_cold, which samples about 20 ps after its eye centre; the model's eye misses 20 % of the transistors' at tt and ss_cold, where the slicers sample 0.11 to 0.13 UI after the eye centre; the residual slicer offset after trim exceeds 8 mV over the mismatch seeds and some seeds give no threshold, because the trim's carries are not binary in effect and the slicer keeps its last decision; the driver's legs stay outside 45 to 55 ohm at three corners; the summing amplifier's gain falls to 0.75 at ss_hot; the monitor's margin at ss_hot and three findings of the last design review.
- Rows with three or more recorded attempts got one more design change each in the previous release: the driver (a steered current on a constant-gm bias, kept: swing, return loss and residual echo now meet), the clock detector (listening with the own clock muted, kept: its rows now meet), the echo tap (a delayed switch clock, not kept) and the slicer trim (unit switches, not kept). Each is in `doc/failures/`.
- This release balances the pre-driver's mute. The offset loop trims with the data and replica of both ends muted, and the muted pre-driver steered its whole tail into one output, so the muted launch of both ends left -60.5 mV at the slicer input at tt and bring-up on a model that carries that level failed (`doc/failures/predriver-mute-level.rst`). The mute now moves the tail current to a balanced pair, the fit measures the muted level with both ends muted through the line, and the model launches it. The level is 0.03 mV or less at every corner, and every row holds where it held before.
- CI: the clean-clone `.ci/run` of commit a8146e7 took 37.2 minutes and 226 CPU minutes on 8 cores with the flow on four threads, 7.2 minutes over the 30-minute aim (see CI time and CPU, the pending rows `ci_time` and `bench_threads` and `doc/failures/ci-time.rst`). It ended with `SIGNOFF OPEN`, with 576 unit tests passed, every specification row met or on the pending list, and every fault caught. Every bench took 38 to 50 % of its CPU time in the run of commit 260945f (72.9 minutes, 509 CPU minutes), the unchanged offset bench too, so the machine made most of that difference.
- Outside CI: the crossed corners and the cross-die pairing are run and tabled above on the previous release's driver, with their misses on the pending list, and the wire-load report is run as stated in its section. None of them was rerun on the logic, fit and pre-driver of this release.
- `signoff run signoff/aucbidi.toml --release`, run once in a clean clone of commit 1a2084a (the previous release, with the pre-driver's earlier mute, before its last changes to CI), ended with the last line `SIGNOFF FAIL aucbidi (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. It took 70 minutes 45 seconds and 477 CPU minutes on 8 cores. The release bars admit no open item, so the four rows that are open fail there: `prbs_corners` (2 errors at ss_cold), `model_agreement` (24.6 % at tt), `offset_residual` and `offset_seeds` (no value at ss_hot and ss_cold, where seeds give no threshold). The other 23 rows of the specification passed, and so did the lock and all four faults (1,310 s). The items of `signoff/pending` that are not rows of the specification (the driver's legs, the summing amplifier's gain, the crossed corners, the monitor, CI time and the rest) are the project's own and stay open as listed there.

`doc/design_review.rst` lists every finding of the design reviews with the test or run that covers it, and `doc/failures/` keeps each design failure met so far with its cause and fix.
