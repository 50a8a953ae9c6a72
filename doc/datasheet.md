# aucbidi datasheet

aucbidi is a simultaneous-bidirectional die-to-die PHY for chiplets on an organic package. Each 100 ohm differential pair carries 16 Gb/s in both directions at the same time over 12 mm of package stripline. A link end has eight bit-lanes and one clock lane, which forwards a half-rate 8 GHz clock, so one end sends and receives 128 Gb/s each way. The IP is designed on the ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 % from -40 to 125 °C. It is pre-layout. No block has been drawn, and every transistor figure in this datasheet comes from the schematics with estimated wire loads and junction areas.

A PMOS voltage-mode driver launches each bit, and its source followers also form the 50 ohm back-termination. A quarter-scale replica of the output stage, driven by the same pre-driver and loaded by a coded resistor and an R-C network, reproduces the end's own launch, and a resistive summing amplifier subtracts it from the pad. A delayed echo tap cancels the far pad's reflection of the own launch, which returns about 2.6 UI later. What remains is the far end's signal, which two StrongARM slicers sample on both edges of the far end's forwarded clock. The received clock passes a copy of the summing amplifier and a clock buffer, and each end launches its data through a loaded copy of that buffer, so the clock and data delays track without a phase trim.

The link logic (`rtl/`, top `aucbidi_logic`) is synthesisable SystemVerilog on a 1 GHz word clock with 16 bits per bit-lane. It serialises to 2 GHz, brings the link up from reset, trims every slicer, balances the replica and the echo tap, and holds the registers. A real-number model of two whole ends with this logic (`model/`) ships with the IP. Its parameters are fitted to the transistor blocks at each corner.

The transistor netlist of an end (`spice/end.sp`) holds one bit-lane and the clock lane. An end places eight bit-lanes, and the model runs all eight.

## Pins

### End

Subcircuit `end_one_lane` in `spice/end.sp`. Control and data pins are CMOS levels at the supply.

| Pin | Direction | Function |
|---|---|---|
| `d7..d0` | in | transmit bits from the logic's `tx_d` at 2 GHz, `d7` sent first |
| `ck2`, `ck2b` | in | 2 GHz transmit clock, first mux rank |
| `ck4`, `ck4b` | in | 4 GHz transmit clock, second mux rank |
| `ck8`, `ck8b` | in | 8 GHz transmit clock, final mux rank through the launch copy, and the echo tap |
| `ck8q`, `ck8qb` | in | 8 GHz quadrature clock that launches the forwarded clock, late by the line's clock-to-data skew |
| `ck8d`, `ck8db` | in | 8 GHz quadrature clock without the skew, for the detector's sampling phases |
| `datap`, `datan` | in/out | bit-lane pad pair |
| `clockp`, `clockn` | in/out | clock lane pad pair |
| `rx7..rx0` | out | deserialised bits, `rx7` the oldest, odd bits from slicer a |
| `clk`, `clkb` | out | received 8 GHz clock after `clock_buffer` |
| `clk4`, `clk2` | out | received clock divided to 4 GHz and 2 GHz (`clk2` is the logic's `clk_rx`) |
| `det` | out | clock detector decision |
| `short` | in | shorts the clock lane's summing copy for the detector zero (`clock_short`) |
| `phase1`, `phase0` | in | detector sampling phase (`det_phase`) |
| `en`, `mute`, `rmute` | in | bias enable, data mute and replica mute |
| `cm2..cm0` | in | pre-driver common-mode code |
| `code4..code0` | in | replica load code, 0 to 31, a higher code giving a smaller replica swing |
| `tap4..tap0` | in | delayed echo tap code, two's complement |
| `ta5..ta0`, `tb5..tb0` | in | trims of slicers a and b, sign and magnitude, bit 5 set raises the threshold |
| `td5..td0` | in | detector trim, same format |
| `vdd_ser`, `vdd_drv`, `vdd_rep`, `vdd_sum`, `vdd_rx` | supply | bit-lane supplies, see below |
| `vdd_ctx`, `vdd_crep`, `vdd_csum`, `vdd_cbuf` | supply | clock lane supplies, see below |
| `vss` | supply | ground |

In `end_one_lane` the clock lane shares `en`, `mute`, `rmute`, `cm2..cm0` and `code4..code0` with the bit-lane. The logic drives the clock lane from outputs of its own (`clock_en`, `clock_mute`, `clock_rmute`, `clock_code`), and you connect these to the clock lane's pins when an end carries eight bit-lanes.

Every supply is at 0.7 V. They are separate so that the benches can measure power by block group.

| Supply | Blocks |
|---|---|
| `vdd_ser` | mux tree and its launch copy of `clock_buffer` |
| `vdd_drv` | pre-driver and driver |
| `vdd_rep` | replica |
| `vdd_sum` | summing amplifier and delayed echo tap |
| `vdd_rx` | slicers and deserialisers |
| `vdd_ctx` | clock lane mux, pre-driver and driver |
| `vdd_crep` | clock lane replica |
| `vdd_csum` | clock lane input short, summing copy, detector phase select, detector divider and detector |
| `vdd_cbuf` | clock buffer and clock divider |

### Bit-lane

Subcircuit `bitlane` in `spice/bitlane.sp`. It contains the 8:1 mux tree, the pre-driver, the driver, two `pad_esd` cells of 150 fF, the replica, the summing amplifier, the delayed echo tap, two slicers and two 1:4 deserialisers.

| Pin | Direction | Function |
|---|---|---|
| `d7..d0` | in | transmit bits at 2 GHz, `d7` sent first |
| `ck2`, `ck2b`, `ck4`, `ck4b`, `ck8`, `ck8b` | in | transmit clocks |
| `clk`, `clkb` | in | received 8 GHz clock, slicer a on `clk` and slicer b on `clkb` |
| `clk4`, `clk2` | in | divided received clock for the deserialisers |
| `padp`, `padn` | in/out | pad pair |
| `rx7..rx0` | out | deserialised bits, `rx7 rx5 rx3 rx1` from slicer a and `rx6 rx4 rx2 rx0` from slicer b |
| `en`, `mute`, `rmute` | in | bias enable, data mute (pre-driver and echo tap), replica mute |
| `cm2..cm0` | in | pre-driver common-mode code |
| `code4..code0` | in | replica load code |
| `tap4..tap0` | in | delayed echo tap code, two's complement, -16 to +15 |
| `ta5..ta0`, `tb5..tb0` | in | slicer trims |
| `vdd_ser`, `vdd_drv`, `vdd_rep`, `vdd_sum`, `vdd_rx`, `vss` | supply | |

### Clock lane

Subcircuit `clocklane` in `spice/clocklane.sp`. It sends its own clock through a mux, pre-driver and driver like those of a bit-lane, with a replica, and receives the far clock through an input short, a summing amplifier copy, `clock_buffer` and `clock_divider`. The clock detector is a slicer on the summing copy's output, clocked at 2 GHz from its own divider on one of four 8 GHz phases.

| Pin | Direction | Function |
|---|---|---|
| `ck8q`, `ck8qb` | in | launch clock of the forwarded clock |
| `ck8`, `ck8b`, `ck8d`, `ck8db` | in | detector sampling phases |
| `padp`, `padn` | in/out | clock pad pair |
| `clk`, `clkb`, `clk4`, `clk2` | out | received clock at 8, 4 and 2 GHz |
| `det`, `detb` | out | detector decision and its complement |
| `en`, `mute`, `rmute` | in | bias enable, clock mute, replica mute |
| `short` | in | high opens the pad legs and ties each input of the summing copy to its replica leg |
| `phase1`, `phase0` | in | 00, 01, 10 or 11 select `ck8`, `ck8d`, `ck8b` or `ck8db` |
| `cm2..cm0`, `code4..code0` | in | pre-driver common-mode code and replica code |
| `td5..td0` | in | detector trim |
| `vdd_ctx`, `vdd_crep`, `vdd_csum`, `vdd_cbuf`, `vss` | supply | |

### Transmit clocks

You supply the transmit clocks rail to rail. The lane bench drives every transmit clock and data pin through a kit inverter, with the phases below.

| Pins | Frequency | First rising edge in the benches |
|---|---|---|
| `ck8`, `ck8b` | 8 GHz | 31.25 ps |
| `ck8d`, `ck8db` | 8 GHz | 62.5 ps, a quarter period after `ck8` |
| `ck8q`, `ck8qb` | 8 GHz | 62.5 ps plus the line's clock-to-data skew (7.4 ps for the 12 mm line) |
| `ck4`, `ck4b` | 4 GHz | 250 ps, so that `ck8` rises a quarter of its period after `ck4` |
| `ck2`, `ck2b` | 2 GHz | 187.5 ps |
| `d7..d0` | 2 GHz word | change 62.5 ps into each 500 ps |

### Link logic

Module `aucbidi_logic` in `rtl/aucbidi_logic.sv`.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_word` | in | 1 | 1 GHz word clock |
| `clk_ser` | in | 1 | 2 GHz transmit clock from the same source as `clk_word` |
| `clk_rx` | in | 1 | 2 GHz receive clock from the clock lane's divider (`clk2`), stopped while no far clock arrives |
| `rst_n` | in | 1 | asynchronous reset, released on the second edge of each clock domain |
| `role_strap` | in | 1 | reset value of the role, 0 for role A |
| `reg_write` | in | 1 | register write strobe on `clk_word` |
| `reg_address` | in | 8 | word address |
| `reg_write_data` | in | 32 | write data |
| `reg_read_data` | out | 32 | read data, combinational, reads have no side effects |
| `tx_data` | in | 8 x 16 | core transmit data on `clk_word`, bit 15 first |
| `rx_data` | out | 8 x 16 | core receive data on `clk_word`, bit 15 first |
| `tx_d` | out | 8 x 8 | mux tree inputs on `clk_ser`, `d7` sent first |
| `rx_d` | in | 8 x 8 | deserialiser outputs on `clk_rx`, `rx7` the oldest, odd bits from slicer a |
| `lane_en`, `lane_mute`, `lane_rmute` | out | 8 each | bias enable, data mute and replica mute of every bit-lane |
| `cm_code` | out | 3 | pre-driver common-mode code |
| `code` | out | 8 x 5 | replica load codes, 0 to 31 |
| `tap_code` | out | 8 x 5 | delayed echo tap codes, two's complement |
| `trim_a`, `trim_b` | out | 8 x 6 each | slicer trims, sign and magnitude |
| `clock_en`, `clock_mute`, `clock_rmute` | out | 1 each | clock lane bias, mute and replica mute, after reset biased and muted with the replica on |
| `clock_code` | out | 5 | clock lane replica code, the median of the eight bit-lane codes |
| `clock_short` | out | 1 | clock lane input short |
| `det` | in | 1 | detector decision |
| `det_phase` | out | 2 | detector sampling phase |
| `trim_d` | out | 6 | detector trim |
| `ready` | out | 1 | link ready |
| `flag` | out | 1 | any failure flag |

The receive clock is mesochronous to the word clock. The receive gearbox crosses into `clk_word` through an eight-entry FIFO with Gray-coded pointers.

## Registers

The registers are 32 bits wide and word addressed on the logic's register port. Writes take effect on the next `clk_word` edge. Bits not listed read 0.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | see below | mode, role, start, PRBS7, restart, tap enable |
| 0x01 | STATUS | ro | 0 | state, ready, far end absent, clock present, any flag, failed bit-lanes |
| 0x02 | FLAGS | ro, write 1 to clear | 0 | failure flags |
| 0x03 | OVERRIDE | rw | 0 | [0] replica codes, [1] tap codes, [2] slicer trims, [3] detector trim, [4] clock lane code |
| 0x04 | CM_CODE | rw | 4 | [2:0] pre-driver common-mode code |
| 0x05 | DETECT | rw | 0 | [5:0] detector trim (read in use, write override), [13:8] detector zero found (read only) |
| 0x06 | CLOCK_CODE | rw | 16 | [4:0] clock lane replica code (read in use, write override) |
| 0x08 + lane | LANE_CODES | rw | code 16, others 0 | [4:0] replica code, [12:8] tap code, [21:16] trim a, [29:24] trim b (read in use, write override) |
| 0x10 + lane | PRBS_ERRORS | ro | 0 | PRBS7 bit errors since the last clear, saturating |
| 0x18 + lane | PRBS_BITS | ro | 0 | PRBS7 bits checked since the last clear, in steps of 16, saturating |
| 0x20 | CLEAR | wo | | any write clears the PRBS7 counters of every bit-lane |
| 0x28 + lane | LANE_LATENCY | ro | 0 | [4:0] round-trip offset found by the latency search, in bits |
| 0x30 | CALIB_CYCLES | ro | 0 | [19:0] word cycles from reset release to the first ready, saturating |

A set OVERRIDE bit drives the code from its register and skips its loop. The override values of LANE_CODES, DETECT and CLOCK_CODE are used only while their OVERRIDE bit is set, and a read always returns the code in use. Trims are sign and magnitude (bit 5 set raises the threshold), and the tap code is two's complement.

| CONTROL bits | Field | Reset | Function |
|---|---|---|---|
| [1:0] | mode | 0 | 0 full duplex, 1 transmit-only, 2 receive-only, 3 power-down |
| [2] | role | `role_strap` | 0 role A, 1 role B, opposite at the two ends |
| [3] | start | 1 | 0 holds the sequencer in reset |
| [4] | prbs | 0 | PRBS7 on every bit-lane after ready, in place of `tx_data`, and the checkers on |
| [5] | restart | | write 1 to restart the bring-up and clear the flags (reads 0) |
| [6] | tap enable | 1 | 0 holds every tap code at 0 and skips the tap loop |

| STATUS bits | Function |
|---|---|
| [3:0] | sequencer state, numbered as in the bring-up table |
| [4] | ready |
| [5] | far end absent: 2,048 word cycles in clock detect without a far clock |
| [6] | clock present at the phase found |
| [7] | any bit of FLAGS set |
| [15:8] | failed bit-lanes, one bit each |

| FLAGS bit | Set when |
|---|---|
| [0] | the detector zero is not found within its time-out, or is too high to take the whole threshold |
| [1] | the offset loop times out |
| [2] | the far end is active during the quiet check |
| [3] | the latency search times out |
| [4] | the echo loop times out |
| [5] | the tap loop times out |
| [6] | a step overruns the end's slot |
| [7] | the fourth return to bias settle or clock detect between an accepted clock and ready |

Flags are sticky. A write of 1 clears a bit, and a restart clears them all. The PRBS7 checker takes its history from the received bits and locks on four clean words before it counts, so it needs no seed or alignment with the far end's generator.

## Operation

### Bring-up

After reset each end steps through the states below on its own, and the two ends meet in clock detect. Clock detect has no failure time-out, because the far end may come up much later. Every later step has a time-out that sets its flag. Role A trains in the first slot while role B waits, and then the roles swap. A slot lasts 2,200 word cycles and is followed by a guard of 64.

| STATUS state | Step | Length or time-out (word cycles) | Flag |
|---|---|---|---|
| 0 | reset, also while CONTROL.start is 0 | | |
| 1 | bias settle | 64 | |
| 2 | detector zero: the summing copy's inputs are shorted, the detector trim steps by sign-sign to its zero, then 13 trim steps of threshold are added | 640 | [0] |
| 3 | clock detect on the four detector phases in turn, 37 cycles each, passing at 56 of 64 decisions | none (far end absent shown after 2,048) | |
| 4 | role confirm, in which role A waits 320 cycles, mutes its own clock for 48 (the far clock must persist) and starts the slots 10 cycles later, and role B takes that mute as the start of the slots | 800 for role B, then back to bias settle | |
| 5 | the other end's slot, data muted and clock running | 2,264 for role B | |
| 6 | offset loop, both ends silent | 700 | [1] |
| 7 | quiet check, each trim moved three codes each way | about 89 | [2] |
| 8 | latency search on runs of 16 ones and 16 zeros, replica muted | 300 | [3] |
| 9 | echo loop on the replica code | 600 | [4] |
| 10 | tap loop on the tap code | 500 | [5] |
| 11 | wait for both slots and guards to end (a flagged end stays here, muted, until a restart) | until 4,528 after the slots start | [6] on a slot overrun |
| 12 | ready, left for clock detect when the far clock is lost | | |
| 13 | power-down | | |

Steps 6 to 10 run in the end's own slot, and their time-outs add to 2,189 cycles, inside the 2,200 of a slot. The clock lane takes the median of the eight replica codes when the echo loop ends. An end that does not finish a step flags the bit-lanes that failed in STATUS [15:8] and goes on with the rest.

With both ends reset together and every time-out taken, the longest bring-up is 5,795 word cycles, or 5.80 us at the 1 GHz word clock. This is inside the specification's 10 us. The sequencer refuses to elaborate with parameters that break either this bound or the fit of the steps in a slot.

| Part of the longest bring-up | Word cycles |
|---|---|
| bias settle | 64 |
| detector zero time-out | 640 |
| clock detect, five phase windows of 37 | 185 |
| role confirm: wait, own clock muted, marker | 320 + 48 + 10 |
| two slots and their guards | 4,528 |
| total | 5,795 |

The model reaches ready 5.13 to 5.17 us after reset at every corner (see [Model](#model)). When one end leaves reset later, the other waits in clock detect, so bring-up ends later by that delay. The logic bench checks delays of 2 and 20 us, and both ends reach ready with no flag. You read the time an end took in CALIB_CYCLES.

![Training of end A, bit-lane 0, on the model at tt](plots/training_tt.png)

The trace shows the codes and trims of end A's bit-lane 0, the sequencer's state and the flags during bring-up on the model, from `tb_model +run=echo +seed=1` with the typical-corner parameters of `tests/cases/model/`. It was drawn on an earlier parameter set than the one committed now, so its final tap code (about -9) differs from the -5 that the committed set gives. Figures from the model.

### Modes

You set the mode in CONTROL [1:0].

| Mode | Transmit | Receive | Driver and replica |
|---|---|---|---|
| 0, full duplex | data or PRBS7 | checker on | biased, replica on |
| 1, transmit-only | data or PRBS7 | checker off | biased, replica on |
| 2, receive-only | muted | checker on | biased and muted, so the pair stays terminated and the summing nodes keep their operating point |
| 3, power-down | off | off | bit-lane bias off, clock lane biased and muted, so the clock pair stays terminated |

For one-way traffic you set one end to transmit-only and the other to receive-only. Changes among full duplex, transmit-only and receive-only take effect at once, keep every code and never retrain, because the offset is static while the driver and replica stay biased. Leaving power-down reruns the sequence from bias settle, and the logic bench finds every trim within one step of its earlier value afterwards.

An end that restarts first stops its clock, so the other end drops to clock detect and both pass through the slots again. A far end that is held in reset shows as far end absent, with no ready and no flag. Two ends strapped to the same role never go ready and raise FLAGS [7] within 20 us.

Bench `logic` (`signoff sim signoff/aucbidi.toml logic`) runs 47 cases of a self-checking testbench on two model ends with the typical-corner parameters, among them every case above, a stuck bit-lane, every round-trip offset from 0 to 31 bits, a far end that is active from reset and a missing far clock. Every case passes (`failures = 0`), and the Icarus reset test finds no output or register at X or Z (`reset_unknowns = 0`). Figures from the model and the logic.

## Electrical characteristics

### Corners

| Corner | Process | Supply (V) | Temperature (°C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | nominal | nominal |
| ss_hot | ss | 0.665 | 125 | +15 % | +10 % |
| ss_cold | ss | 0.665 | -40 | +15 % | +10 % |
| ff_cold | ff | 0.735 | -40 | -15 % | -10 % |

Resistors and capacitors are ideal elements scaled at each corner, because the PDK has none. Local nets carry 0.15 fF and nets that cross the slice carry 2 fF. The channel is the project's own RLGC model of 12 mm of 100 ohm stripline, with 3.0 dB of differential loss at 8 GHz and 0.3 dB at DC, and 150 fF of pad and ESD at each end. It is not scaled by the corners. In the lane and detector benches the far end is a bench model, a matched voltage-mode source of 220 mVppd with 20 ps edges and an ideal receiver.

![Loss of the line](plots/channel_loss.png)

### Transistor lane

Bench `lane` of the clean-clone `signoff run` at commit 61dc305. The whole end (one bit-lane with its delayed echo tap, and the clock lane) runs through pads and two channels against the far-end model, with the codes that the logic found on the model of the same corner and the far end started at the model's worst alignment and phase. The run holds 127 UI with the far end silent and then 290 UI in full duplex. Figures from transistors (schematic), except the model row.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 43 | 0 | 0 | not met at ss_cold |
| Bits compared in each direction | 264 | 264 | 264 | 264 | 254 or more | met |
| Eye height at the slicer input (mV) | 102.1 | 84.0 | 154.2 | 120.4 | 50 or more | met |
| Eye width (UI) | 0.722 | 0.815 | 0.812 | 0.841 | 0.6 or more, stretch | met |
| Residual echo, worst sampling phase (mV) | 17.4 | 15.6 | 11.4 | 23.6 | 20 or less | not met at ff_cold |
| Residual echo at this run's sampling instants (mV) | 14.8 | 13.5 | 7.0 | 11.7 | | |
| Energy of the end per bit sent (pJ) | 0.528 | 0.439 | 0.292 | 0.682 | 1.0 or less at tt | met |
| Model's eye on the lane's streams (mV), model | 125.7 | 101.3 | 125.1 | 128.1 | | |
| Model against transistor eye (%) | 23.2 | 20.6 | 18.9 | 6.4 | 20 or less | not met at tt and ss_hot |
| Eye centre from the sampling instants (UI) | -0.139 | -0.092 | -0.031 | +0.073 | within 0.1, design budget | outside at tt |
| Replica code, tap code from the logic on the model | 12, -4 | 21, -2 | 18, -4 | 6, -2 | | |
| `clock_buffer` delay (ps) | 7.4 | 14.1 | 13.7 | 2.2 | | |

The residual echo is judged at the worst sampling phase, because the far clock's phase against this end's data is free in a real link. A negative eye-centre figure means that the slicers sample after the eye centre. The 43 errors at ss_cold are all at the far end's ideal receiver, which compared 289 bits. The driver's high leg reads 413 ohm there, so the far end's own launch reflects from this end. This end's slicers and deserialisers made no error at any corner.

A run of 264 bits shows that the lane closes with the stated eye at its corner. It proves no low error rate, and the transistors in ngspice's transient carry no noise.

![Slicer-input eye at tt](plots/eye_tt.png)

The eye is the summing amplifier's differential output around every slicer clock edge of a tt lane run (`signoff sim signoff/aucbidi.toml lane --corner tt`), with the 127 UI of silent far end on the left and the full-duplex window on the right. The plot was committed with commit cd0dca7, before the delayed echo tap was placed in the transistor lane, when the tt lane measured 115.7 mV of eye height and 23.6 mV of worst-phase echo. It therefore shows the eye without the tap and not the run of the table above. Figures from transistors (schematic).

### Power

From the supply currents of the same lane run, at 16 Gb/s. The clock lane's transmit path and replica count an eighth, as they serve eight bit-lanes. Figures from transistors (schematic).

| Block group, power (mW) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| serialiser (mux tree, echo tap data) | 0.604 | 0.496 | 0.404 | 0.805 |
| pre-driver and driver | 3.850 | 3.192 | 1.995 | 5.285 |
| replica | 0.671 | 0.657 | 0.231 | 0.803 |
| summing amplifier and echo tap | 1.148 | 0.914 | 0.762 | 1.368 |
| slicers and deserialisers | 0.118 | 0.107 | 0.104 | 0.134 |
| clock lane transmit, an eighth | 0.515 | 0.401 | 0.222 | 0.654 |
| clock lane replica, an eighth | 0.088 | 0.085 | 0.030 | 0.100 |
| clock lane summing copy and detector | 1.111 | 0.901 | 0.742 | 1.309 |
| clock buffer and divider | 0.349 | 0.275 | 0.180 | 0.456 |
| energy of the end per bit (pJ) | 0.528 | 0.439 | 0.292 | 0.682 |

### Pad

Benches `swing` and `rloss` through `signoff sim signoff/aucbidi.toml swing --corner CORNER` and `... rloss --corner CORNER`, with the replica at code 16 and the common-mode code at 4. The swing bench sends 32 ones and 32 zeros into a silent matched far end. The return loss is the mixed-mode Sdd11 from 10 MHz to 8 GHz, with the driver held high and then low. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Far pad swing after 32 equal bits (mVppd) | 286.7 | 218.7 | 191.9 | 351.8 | 200 or more | not met at ss_cold |
| Launch at this end's pad (mVppd) | 307.4 | 234.5 | 205.7 | 377.3 | | |
| Worst return loss, driver high (dB) | -12.79 | -10.07 | -4.34 | -15.38 | -10 or less | not met at ss_cold |
| Worst return loss, driver low (dB) | -12.79 | -10.07 | -4.34 | -15.38 | -10 or less | not met at ss_cold |
| Frequency of the worst return loss (GHz) | 8 | 8 | 8 | 8 | | |

### Slicer offset

Bench `offset` of the clean-clone `signoff run` at commit 61dc305, with 20 fixed mismatch seeds at each corner on the summing amplifier and both slicers. The mismatch is a threshold offset of 25 mV sigma on a one-fin device, falling with the square root of the fin count. Offsets are at the slicer input. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Residual offset after trim, worst seed and slicer (mV) | 8.76 | no figure | no figure | 8.50 | 8 or less | not met |
| Offset before trim, worst (mV) | 52.9 | no figure | no figure | 58.0 | printed, stretch | |
| Seeds with a result | 20 | 17 | 18 | 20 | 20 or more | not met at ss_hot and ss_cold |
| Offset loops that timed out | 0 | no figure | no figure | 0 | | |

At ss_hot seeds 3, 4 and 6 and at ss_cold seeds 3 and 4 give no threshold, so the bench prints no figure there. Over the seeds that gave one, the residual reaches 53.9 mV at ss_hot and 17.1 mV at ss_cold. The trim step is about 3.2 mV at most codes.

![Slicer offset before and after trim](plots/offset_histogram.png)

The histogram holds both slicers of every seed that gave a result, from `signoff sim` runs of the offset bench at each corner, drawn by `python3 -m aucbidi.plot_offset`. It was committed with the offset bench at commit 6b44d7e, before the clean-clone run of the table, and its seed counts agree with the table. Figures from transistors (schematic).

### Clock detector

Bench `detector` through `signoff sim signoff/aucbidi.toml detector --corner CORNER`, with nominal devices. It runs the clock lane as built through the 12 mm line to the far-end model. A far phase, of sixteen in a UI, is missed when no detector phase samples the far clock above the threshold. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Target | Status |
|---|---|---|---|---|---|---|
| Zero flag | 0 | 0 | 0 | 0 | 0 | met |
| Static threshold at 13 steps above the zero (mV) | 53.1 | 54.8 | 59.0 | 50.5 | | |
| Detector phases of 4 counting the own clock as a clock, far end matched / pad open | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 1 | 0 | not met at ff_cold |
| Far phases missed, of 16 | 3 | 10 | 4 | 0 | 0 | not met at tt, ss_hot and ss_cold |
| Far margin / echo margin (mV) | -3.5 / -0.8 | -27.2 / 25.6 | -9.8 / 22.4 | 5.6 / -32.3 | printed, stretch | |

The targets of this table are the project's own and not rows of the specification. Over eight mismatch seeds at ss_hot (`make detector-seeds DETECTOR_CORNERS=ss_hot`) every seed misses 6 to 12 far phases, and none counts the own clock as a clock.

### Blocks

Block benches (`benches/blocks/`) each run through `signoff sim signoff/aucbidi.toml BENCH --corner CORNER` on the schematics of this release. No row of the specification uses them, and the targets are the design's. Figures from transistors (schematic).

| Bench, figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| driver, output impedance high / low leg (ohm) | 52.7 / 51.4 | 59.0 / 58.3 | 413 / 62.4 | 44.7 / 47.7 | 45 to 55 |
| driver, launch on long runs (mVppd) | 302 | 228 | 199 | 373 | 215 or more |
| driver, edge 20-80 % (ps) | 17.6 | 18.6 | 24.1 | 17.3 | 15 or less |
| driver and pre-driver power (mW) | 3.71 | 3.08 | 1.70 | 5.05 | 4.5 at tt |
| replica, mid-run balance code | 12 | 21 | 18 | 5 | inside 0 to 31 |
| sum_amp, net gain | 0.92 | 0.75 | 0.92 | 1.06 | 0.9 to 1.1 |
| sum_amp, bandwidth into two slicers (GHz) | 25.8 | 24.4 | 22.7 | 28.1 | 12 or more |
| sum_amp, output common mode (mV) | 451 | 400 | 473 | 505 | 400 to 550 |
| sum_amp, linearity error over 450 mVppd (mV) | 2.9 | 2.6 | 3.6 | 4.0 | 4 or less |
| slicer, clock to q with 10 mV (ps) | 43.5 | no figure | no figure | 32.2 | |
| slicer, trim step / smaller full-code range (mV) | 3.3 / 107 | no figure | no figure | 3.0 / 81 | 3 / 90 |
| clock_buffer, delay (ps) | 7.4 | 14.1 | 13.6 | 2.2 | 20 or less |
| clock_buffer, duty-cycle error (ps) | 0.09 | 0.32 | 0.22 | 0.28 | 3 or less |
| tx_mux2, launch copy delay (ps) | 7.5 | 10.8 | 9.8 | 5.3 | the buffer delay |
| deser4 with clock_divider, errors / setup margin (ps) | 0 / 22 | 0 / 38 | 0 / 30 | 0 / 14 | 0 errors |

The slicer bench prints no figure at ss_hot and ss_cold, where its full negative code never flips within the input ramp.

### Delayed echo tap

Bench `echo_tap` (`benches/blocks/echo_tap.sp`) run with ngspice outside signoff at three corners. ss_cold was not run. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Pulse of one code at the slicer input (mV) | 1.57 | 1.26 | not run | 2.08 |
| Pulse start at half height after the pre-driver input's edge (UI) | 2.59 | 2.39 | not run | 2.71 |
| Pulse width (UI) | 0.96 | 0.94 | not run | 0.96 |
| Code 0 off the line through codes -16 and 15 (mV) | 0.55 | 0.42 | not run | 1.38 |
| Power (uW) | 28 | 21 | not run | 33 |

A positive tap code gives a negative pulse after a rising own edge. `en` low or `mute` high turns the tap's current off.

### Model

Bench `model` of the clean-clone `signoff run` at commit 61dc305. Two model ends with the logic, each fitted to the transistor blocks at the corner, come up from reset and then run PRBS7 in full duplex on all eight bit-lanes. Figures from the model.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Reset to ready, both ends (us) | 5.13 | 5.17 | 5.17 | 5.13 | 10 or less | met |
| Stuck bit-lane timed out with its flag | 1 | 1 | 1 | 1 | 1 | met |
| PRBS7 bit errors, both directions, eight bit-lanes | 0 | 0 | 0 | 0 | 0 | met |
| Bits compared in each direction, eight bit-lanes | 912,768 | 912,768 | 912,768 | 912,768 | 100,000 or more | met |
| Replica code, tap code of end A's bit-lane 0 | 12, -9 | 21, -5 | 18, -6 | 6, -8 | | |
| Residual echo, worst phase, with the tap (mV) | 20.0 | 17.5 | 15.5 | 21.1 | | |
| Residual echo, worst phase, without the tap (mV) | 23.4 | 20.0 | 17.9 | 26.4 | | |

The model holds no noise or jitter, and its slicers take a fixed-seed offset draw. Its bit counts show that the trained link carries data at the corner's fitted responses, and they prove no error rate.

### Link budget

The budget (`aucbidi/budget.py`) turns one corner's fitted model parameters into a statistical eye at a bit error ratio of 1e-12. Bench `model` through `signoff sim signoff/aucbidi.toml model --corner tt --out build/budget-sim`, at the replica code 12 and tap code -5 that the logic found for end A's bit-lane 0. The other corners were not run. Figures are model estimates under the assumptions listed after the table, and none is a measured error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Eye width at 1e-12 (UI) | 0.673 | not run | not run | not run | horizontal margin 0.2 or more, stretch |
| Eye height at 1e-12 at the centre of that width (mV) | 128.1 | not run | not run | not run |  |
| Width and height without noise or jitter (UI, mV) | 0.819, 147.5 | not run | not run | not run |  |
| Width and height without the own echo (UI, mV) | 0.751, 160.4 | not run | not run | not run |  |
| Centre of the 1e-12 opening from the model's sampling instant (UI) | -0.024 | not run | not run | not run |  |
| Main cursor at the model's instant (mV) | 110.9 | not run | not run | not run |  |
| Residual echo, peak distortion at the worst phase (mV) | 18.9 | not run | not run | not run |  |
| Threshold offset, one trim step (mV) | 4.26 | not run | not run | not run |  |
| Line alone, Sdd21 at 8 GHz (dB) and pulse peak | -3.0, 0.850 | not run | not run | not run |  |

The budget assumes the following:

- Noise of 2 mV rms, Gaussian, at the slicer input (1.8 mV at the pad with the fitted summing gain of 0.90 at tt).
- Jitter of a dual Dirac of 3 ps peak to peak (the duty-cycle error) and 0.5 ps rms of Gaussian random jitter on the sampling instant.
- A decision threshold one trim step (4.26 mV at tt) from the eye's middle, because the trim loop leaves up to one step of offset.
- Far bits that are independent and equally likely, with every pattern counted, so the eye is smaller than that of a PRBS7 run.
- Own bits independent of the far bits, and the worst of the 16 phases of the own launch against the far sampling instant.

It leaves out the summing amplifier's and the slicers' mismatch beyond one trim step, the muted driver's level during the offset loop, the slicer's hysteresis at large trim codes, the difference between rising and falling steps, the summing amplifier's limited input range, crosstalk, supply noise and ends at different corners. With the transistors' worst residual offset at tt (8.76 mV) as the threshold, the width at tt is 0.648 UI.

![Bathtub at tt](plots/bathtub.png)

The bathtubs are drawn by `python3 -m aucbidi.plot_bathtub` from `tests/cases/model/tt_params.txt` at replica code 12 and tap code -5. The left panel holds every own-launch phase with the worst in colour, and the right panel the error ratio against the threshold at the centre of the worst phase for height. Model estimate.

## Running the model without the PDK

The model and the logic need only Verilator 5 (the model uses `--timing`). You need no ngspice, PDK or signoff, because the typical-corner parameters are committed in `tests/cases/model/tt_params.txt`. Parameter files for the other corners are written by the fit (`python3 -m aucbidi.fit`), which runs ngspice on the transistor blocks and so needs the PDK. The model does not run in Icarus.

From the repository root, build the testbench and run two ends from reset:

    verilator --binary --timing -j 2 -f model/files.f rtl/*.sv model/tb_model.sv --top-module tb_model --Mdir build/model -o tb_model
    build/model/tb_model +params=tests/cases/model/tt_params.txt +run=bringup_prbs

The run `bringup_prbs` waits up to 50 us for both ends, prints the codes and trims of every bit-lane, turns PRBS7 on at both ends and runs until every bit-lane has counted 100,000 bits each way. `+run=stuck +stuck_a=5` checks that a bit-lane whose slicer offset lies beyond its trim range times out with its flag, and `+run=echo` measures the residual echo at the codes found. The model's guide (Real-number model, section Building and running) lists every plusarg.

These two commands were run on the committed `model/`, `rtl/` and parameter file of commit 8c21f19, with Verilator 5.046 on eight cores shared with other simulations (load average about 7). The build took 32 s of wall time (45 CPU seconds) and the run 1.1 s. It printed `calibration_us = 5.130`, `bit_errors = 0` and `bits_each_way = 912768`, with replica code 12 and tap code -5 on end A's bit-lane 0 and `level_warnings = 0`. These are figures from the model, without noise or jitter, and they prove no error rate.

The logic's reset test runs in Icarus Verilog. It holds reset with every clock running and counts the output bits and registers that are X or Z during and after reset:

    iverilog -g2012 -o reset_test.vvp -s reset_test rtl/*.sv benches/logic/reset_test.sv
    vvp -n reset_test.vvp

On the same commit it printed `reset_unknowns = 0` in under a second.

## What is not met

This release is not signed off. The rows below miss the specification's limits or the design's own targets, each with its best figure.

- At ss_cold the far end's ideal receiver makes 43 errors in 289 bits on the transistor lane, while this end's slicers and deserialisers make none. The driver's cross-coupled sources starve the high leg there (413 ohm against 45 to 55 ohm), so the far end's launch reflects from this end. Three attempts at the driver bias did not mend it.
- The same starved leg takes the far pad swing at ss_cold to 191.9 mVppd against 200 mVppd, and the return loss to -4.34 dB at 8 GHz against -10 dB, with the driver in either state. The return loss meets the limit at ss_hot by 0.07 dB.
- The residual echo at the worst sampling phase is 23.6 mV at ff_cold against 20 mV, with the tap at code -2. The tap's pulse follows the transmit clock while the far pad's reflection follows the data path, which is faster at ff_cold. On the model, moving the tap four grid points earlier gives 19.8 mV there.
- The model's eye is 23.2 % above the transistors' at tt (125.7 against 102.1 mV) and 20.6 % at ss_hot, against 20 %. At tt the transistor slicers sample 0.139 UI after the eye centre, outside the design's budget of 0.1 UI, where the model's clock path places the centre at the instants.
- The residual slicer offset after trim is 8.76 mV at tt and 8.50 mV at ff_cold over 20 seeds, against 8 mV. Two steps of the trim are not binary in effect (7.1 to 9.7 mV from code 3 to 4, and 4.5 to 8.4 mV from 7 to 8, against 3.2 mV). At ss_hot and ss_cold the slicer keeps its last decision, so its rising and falling thresholds differ by up to 61 mV, three and two seeds give no threshold, and the row has no figure.
- The clock detector misses 3 of 16 far-clock phases at tt, 10 at ss_hot and 4 at ss_cold, because four sampling phases and the own clock's residual leave too little margin over the 13-step threshold. At ff_cold with the far pad open, one detector phase counts the own clock's reflection (83.1 mV against a 50.5 mV threshold) as a clock, and role A's muted confirm is what rejects it.
- The summing amplifier's gain falls to 0.75 at ss_hot against 0.9 to 1.1, with its output common mode at 400 mV, on the edge of its range.
- The driver's edges take 17 to 24 ps against 15 ps. The muted driver leaves -47.5 mV across the pad at tt (-26.9 mV at ss_cold and -72.3 mV at ff_cold), so the offset loop, which runs with the data muted, trims against a level the running lane does not have.
- The slicer bench prints no figure at ss_hot and ss_cold, and the trim range is 81 mV at ff_cold against 90 mV.
- Across two dies at different corners, the receiver samples late by its own buffer delay less the sender's copy delay, up to 9.3 ps. The transistor lane at ss_hot against an ff_cold far end makes 25 errors in 264 bits each way (23 at this end's slicers). On the model, pairs with one end at ss_hot and the other at ss_hot or ff_cold do not reach ready on the cut of this release, and ss_cold was not fitted.
- At corners that cross the locked ones (outside CI), the summing amplifier's gain spans 0.62 to 1.22, the driver's legs span 37.1 to 92.2 ohm, the far pad swing falls to 176 mVppd with slow transistors and fast passives, the return loss reaches -7.72 dB at ss_cold with the high supply, the offset residual reaches 102 mV at ff_cold with slow passives, and the detector misses 3 to 6 far phases wherever it ran. Benches whose decks do not name the passive scale have no figure at the three crossings that set it.
- The link budget was run at tt only, and the echo tap bench was not run at ss_cold.
