# aucbidi datasheet

aucbidi is a simultaneous-bidirectional die-to-die PHY for chiplets on an organic package. Each 100 ohm differential pair carries 16 Gb/s in both directions at the same time over 12 mm of package stripline. A link end has eight bit-lanes and one clock lane, which forwards a half-rate 8 GHz clock, so one end sends and receives 128 Gb/s each way. The IP is designed on the ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 % from -40 to 125 °C. It is pre-layout. No analog block has been drawn, and every transistor figure in this datasheet comes from the schematics with estimated wire loads and junction areas. Only the link logic has a routed layout, from the kit's stock OpenROAD flow (see [Logic implementation](#logic-implementation)).

A PMOS voltage-mode driver launches each bit, and its source followers also form the 50 ohm back-termination. The followers are fed by cross-coupled sources and by a current from a constant-gm bias, which the pre-driver steers to the high leg. A quarter-scale replica of the output stage, built the same way, driven by the same pre-driver and loaded by a coded resistor and an R-C network, reproduces the end's own launch, and a resistive summing amplifier subtracts it from the pad. A delayed echo tap cancels the far pad's reflection of the own launch, which returns about 2.6 UI later. What remains is the far end's signal, which two StrongARM slicers sample on both edges of the far end's forwarded clock. The received clock passes a copy of the summing amplifier and a clock buffer, and each end launches its data through a loaded copy of that buffer, so the clock and data delays track without a phase trim.

The link logic (`rtl/`, top `aucbidi_logic`) is synthesisable SystemVerilog on a 1 GHz word clock with 16 bits per bit-lane. It serialises to 2 GHz, brings the link up from reset, trims every slicer, balances the replica and the echo tap, watches the far clock and holds the registers. A real-number model of two whole ends with this logic (`model/`) ships with the IP. Its parameters are fitted to the transistor blocks at each corner.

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

You supply the transmit clocks rail to rail. The lane bench drives every transmit clock and data pin through a kit inverter, with the phases below, and takes the data pins' bytes from the logic's transmit gearbox. With these phases the tree sends a word `d7` first and `d0` last: `d7` while `ck8` is high from its rising edge 218.75 ps after the word changes, then one bit on each `ck8` edge.

| Pins | Frequency | First rising edge in the benches |
|---|---|---|
| `ck8`, `ck8b` | 8 GHz | 31.25 ps |
| `ck8d`, `ck8db` | 8 GHz | 62.5 ps, a quarter period after `ck8` |
| `ck8q`, `ck8qb` | 8 GHz | 62.5 ps plus the line's clock-to-data skew (7.4 ps for the 12 mm line) |
| `ck4`, `ck4b` | 4 GHz | 250 ps, so that `ck8` rises a quarter of its period after `ck4` |
| `ck2`, `ck2b` | 2 GHz | 187.5 ps |
| `d7..d0` | 2 GHz word | change 62.5 ps into each 500 ps; the word that changes at 62.5 ps leaves `d7` on the `ck8` rise at 281.25 ps and `d0` on the fall at 718.75 ps |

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
| `rx_data` | out | 8 x 16 | core receive data on `clk_word`, bit 15 first; zero while the receive FIFO holds no word |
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

The receive clock is mesochronous to the word clock. The receive gearbox crosses into `clk_word` through a three-entry FIFO with Gray-coded pointers. Its write pointer is synchronised on `clk_ser`, so `clk_ser` and `clk_word` must come from one source, and once started the FIFO is read every word cycle.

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
| 0x08 + lane | LANE_CODES | rw | code 16, others 0 | [4:0] replica code, [12:8] tap code, [21:16] trim a, [29:24] trim b (read in use, write loads the lane's loops) |
| 0x10 + lane | PRBS_ERRORS | ro | 0 | [15:0] PRBS7 bit errors since the last clear, saturating at 65,535 |
| 0x18 + lane | PRBS_BITS | ro | 0 | PRBS7 bits checked on each bit-lane since the last clear, in steps of 16, saturating; one count for every bit-lane, so every address reads the same value |
| 0x20 | CLEAR | wo | | any write clears the PRBS7 counters of every bit-lane |
| 0x28 + lane | LANE_LATENCY | ro | 0 | [4:0] round-trip offset found by the latency search, in bits |
| 0x30 | CALIB_CYCLES | ro | 0 | [19:0] word cycles from reset release to the first ready, saturating |

A set OVERRIDE bit holds its codes and skips their loop. A write to LANE_CODES loads the codes into that bit-lane's loops at once, so set the OVERRIDE bit before or with the write to keep them, and note that a trim written during the quiet check is not taken. The values written to DETECT and CLOCK_CODE are used only while their OVERRIDE bit is set. A read always returns the code in use. Trims are sign and magnitude (bit 5 set raises the threshold), and the tap code is two's complement.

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

Flags are sticky. A write of 1 clears a bit, and a restart clears them all. Each bit-lane's PRBS7 checker takes its history from the received bits, so it needs no seed or alignment with the far end's generator. The checkers lock together once every bit-lane has received four clean words in a row, and from then on one bit count serves every bit-lane, so each error count covers exactly the bits counted. A bit-lane that never locks holds every count at zero, so PRBS_BITS at zero in PRBS7 mode after ready points to a bit-lane that does not receive the pattern.

## Operation

### Bring-up

After reset each end steps through the states below on its own, and the two ends meet in clock detect. The clock detector listens only while the end's own clock is muted, so neither the own clock's residual nor its reflection from an open far pad can pass for a far clock. The two roles take turns. Role B keeps its clock muted and listens, while role A calls by running its clock between listen windows. Role B then replies with its clock, and role A ends the handshake with a muted marker that starts both slots. Role A trains in the first slot while role B waits, and then the roles swap. A slot lasts 2,200 word cycles and is followed by a guard of 100.

Clock detect has no failure time-out, because the far end may come up much later. Every later step has a time-out that sets its flag.

| STATUS state | Step | Length or time-out (word cycles) | Flag |
|---|---|---|---|
| 0 | reset, also while CONTROL.start is 0 | | |
| 1 | bias settle | 64 | |
| 2 | detector zero: the summing copy's inputs are shorted, the detector trim steps by sign-sign to its zero, then 7 trim steps of threshold are added (28.9 mV at the slicer input at tt) | 640 | [0] |
| 3 | clock detect, listening with the own clock muted. Role B scans the four detector phases, 37 cycles each, and passes a phase at 56 of 64 samples. Role A waits out a quiet of 2,400 cycles after every restart, then calls with its clock for 74 cycles between listen windows of 37 | none (far end absent shown after 2,048) | |
| 4 | role confirm. Role B replies with its clock for 600 cycles and then listens at the phase it found. Role A runs its clock 640 cycles more, mutes it for a marker of 96 and starts its slot 10 cycles later. Role B takes an absence of 80 to 112 cycles as the marker | 1,400 for role B, then back to bias settle | |
| 5 | the other end's slot, data muted and clock running | | |
| 6 | offset loop, both ends silent | 700 | [1] |
| 7 | quiet check, each trim moved three codes each way | about 89 | [2] |
| 8 | latency search on runs of 16 ones and 16 zeros, replica muted | 300 | [3] |
| 9 | echo loop on the replica code | 600 | [4] |
| 10 | tap loop on the tap code | 500 | [5] |
| 11 | wait for both slots and guards to end (a flagged end stays here, muted, until a restart) | until 4,600 after the slots start | [6] on a slot overrun |
| 12 | ready, with the loss-of-clock monitor | | |
| 13 | power-down | | |

Steps 6 to 10 run in the end's own slot, and their time-outs add to 2,189 cycles, inside the 2,200 of a slot. The offset loop runs with the data and replica of both ends muted. A muted pre-driver steers its tail current into a balanced pair, so the slicer input then sits where it sits with data running, and the trims it finds hold once data flows. The clock lane takes the median of the eight replica codes when the echo loop ends. An end that does not finish a step flags the bit-lanes that failed in STATUS [15:8] and goes on with the rest.

In the guard after slot A each end mutes its clock once and listens at the phase it found, role A first and role B 16 cycles after role A's window has ended. A failed window means that the far end has restarted, and the end returns to clock detect. After its own slot an end must keep its clock running, because the far end samples its data on it. The loss-of-clock monitor, which runs from the end of the end's own slot and in ready, therefore compares with the own clock running at the clock lane's median code. It tries one phase for 16 cycles (24 passes of 32 samples), tries a passing phase once more before it moves on, and returns to clock detect after four failed windows in a row, 84 to 105 cycles after the far clock stops. The monitor uses the clock detect threshold.

With both ends reset together and every time-out taken, the longest bring-up is 8,901 word cycles, or 8.90 us at the 1 GHz word clock. This is inside the specification's 10 us. The sequencer refuses to elaborate with parameters that break this bound, the fit of the steps in a slot or the orderings that listening needs.

| Part of the longest bring-up | Word cycles |
|---|---|
| role A's quiet after reset, with bias settle and the detector zero (704) inside it | 2,400 |
| five call periods of 111, within which role B hears role A | 555 |
| role B's reply | 600 |
| role A's run, marker and start delay | 640 + 96 + 10 |
| two slots and their guards | 4,600 |
| total | 8,901 |

On the sequencer of this release the logic bench's bring-up case reaches ready 7,970 word cycles after reset at end A and 7,973 at end B, with the typical-corner parameters. The model runs of the [Model](#model) table, on this release's sequencer, reached ready 7.98 us after reset at tt, ss_cold and ff_cold and 8.42 us at ss_hot. When one end leaves reset later, the other waits in clock detect, so bring-up ends later by that delay. The logic bench checks delays of 2 and 20 us, and both ends reach ready with no flag. You read the time an end took in CALIB_CYCLES.

![Training of end A, bit-lane 0, on the model at tt](plots/training_tt.png)

The trace shows the codes and trims of end A's bit-lane 0, the sequencer's state and the flags during bring-up on the model, from `tb_model +run=echo +seed=1` with the typical-corner parameters of `tests/cases/model/tt_params.txt`, fitted on this release's circuits. End A reaches ready about 8.2 us into the run (7.97 us after its reset), with replica code 13, tap code -2 and trims 0 and -7. Figures from the model.

### Modes

You set the mode in CONTROL [1:0].

| Mode | Transmit | Receive | Driver and replica |
|---|---|---|---|
| 0, full duplex | data or PRBS7 | checker on | biased, replica on |
| 1, transmit-only | data or PRBS7 | checker off | biased, replica on |
| 2, receive-only | muted | checker on | biased and muted, so the pair stays terminated and the summing nodes keep their operating point |
| 3, power-down | off | off | bit-lane bias off, clock lane biased and muted, so the clock pair stays terminated |

For one-way traffic you set one end to transmit-only and the other to receive-only. Changes among full duplex, transmit-only and receive-only take effect at once, keep every code and never retrain, because the offset is static while the driver and replica stay biased. Leaving power-down reruns the sequence from bias settle, and the logic bench finds every trim within one step of its earlier value afterwards.

An end that restarts mutes its clock. The far end notices this in its guard listen or by its loss-of-clock monitor and returns to clock detect, so both ends pass through the slots again. After a restart during the slots the link is up again within 11,201 word cycles, but a step that the restart starved of the far clock keeps its sticky flag, and that end waits for a restart by register. A far end that is absent, held in reset or powered down shows as far end absent, with no ready and no flag. Two ends strapped to the same role never go ready. Two role B ends stay in clock detect and show far end absent with no flag, and a role A end shows far end absent or a flag.

Bench `logic` (`signoff sim signoff/aucbidi.toml logic`) runs 62 cases of a self-checking testbench on two model ends with the typical-corner parameters. Among them are every case above, a stuck bit-lane, every round-trip offset from 0 to 31 bits, a far end that is active from reset, a missing far clock, the own clock's echo alone, the far clock at every offset against the four detector phases, a false far clock in role A's marker, a long absence before the marker, a restart of either end in slot A and a short loss of the far clock in ready. In a `signoff sim` run of the logic bench on the sequencer of this release every case passes (`failures = 0`), and the Icarus reset test finds no output or register at X or Z (`reset_unknowns = 0`). The clean-clone run of commit 58aa84a ran the 62 cases with the same result. Figures from the model and the logic.

## Electrical characteristics

The electrical figures of this release come from the clean-clone `.ci/run` of commit 5f5d38c (the clean-clone run below), on the transistor schematics unless the bench is `model`. It gave the offset figures of the clean-clone run of commit 58aa84a, which the offset table cites. The clean-clone run of commit a8146e7, whose mux tree sends each byte `d7` first and whose lane bench takes its data pins from the transmit gearbox, printed the same figures on every bench. Where a figure comes from another run, the run is named.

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

Bench `lane` of the clean-clone `.ci/run` of commit 5f5d38c (the run of commit 260945f, before the pre-driver's balanced mute, gave the same errors and eyes within 1.3 mV). The whole end (one bit-lane with its delayed echo tap, and the clock lane) runs through pads and two channels against the far-end model, with the codes that the logic found on the model of the same corner and the far end started at the model's worst alignment and phase. Two runs go side by side, each after 3 ns of settling: one holds 127 UI with the far end silent, the other 290 UI in full duplex. Figures from transistors (schematic), except the model rows.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 2 | 0 | 0 | not met at ss_cold |
| Errors at this end's slicers / at the far end's receiver | 0 / 0 | 0 / 0 | 0 / 2 | 0 / 0 | | |
| Bits compared in each direction | 264 | 264 | 264 | 264 | 254 or more | met |
| Eye height at the slicer input (mV) | 85.4 | 82.7 | 106.0 | 96.0 | 50 or more | met |
| Eye width (UI) | 0.750 | 0.789 | 0.776 | 0.877 | 0.6 or more, stretch | met |
| Residual echo, worst sampling phase (mV) | 12.2 | 8.0 | 8.8 | 18.5 | 20 or less | met |
| Residual echo at this run's sampling instants (mV) | 10.3 | 7.4 | 5.6 | 16.9 | | |
| Energy of the end per bit sent (pJ) | 0.608 | 0.556 | 0.354 | 0.716 | 1.0 or less at tt | met |
| Model's eye on the lane's streams (mV), model | 106.4 | 94.7 | 128.5 | 101.1 | | |
| Model against transistor eye (%) | 24.5 | 14.5 | 21.3 | 5.4 | 20 or less | not met at tt and ss_cold |
| Eye centre from the sampling instants (UI) | -0.125 | -0.105 | -0.112 | -0.062 | within 0.1, design budget | outside at tt, ss_hot and ss_cold |
| Replica code, tap code from the logic on the model | 13, -2 | 20, -3 | 17, -2 | 7, -2 | | |
| `clock_buffer` delay (ps) | 7.4 | 14.1 | 13.7 | 2.3 | | |
| CPU seconds of ngspice per simulated bit, loaded machine | 1.16 | 1.07 | 1.20 | 1.23 | | |

The residual echo is judged at the worst sampling phase, because the far clock's phase against this end's data is free in a real link. It meets the limit at every corner in this run. At ff_cold it was 23.6 mV on the driver before its steered current. The replica carries the steered current too, and on the replica bench this lowers the echo over every phase at ff_cold from 23.7 to 12.6 mV. A negative eye-centre figure means that the slicers sample after the eye centre. The 2 errors at ss_cold are both at the far end's ideal receiver, which compared 289 bits. It samples about 20 ps after its eye centre there, and 20 ps earlier every sample clears 37.6 mV. This end's slicers made no error in 280 decisions and its deserialisers none in 264 bits at any corner. On the driver before its steered current the clean-clone run of commit 61dc305 made 43 errors at ss_cold, where the driver's high leg starved (413 ohm).

A run of 264 bits shows that the lane closes with the stated eye at its corner. It proves no low error rate, and the transistors in ngspice's transient carry no noise.

![Slicer-input eye at tt](plots/eye_tt.png)

The eye is the summing amplifier's differential output around every slicer clock edge of the tt lane run of the table, drawn by `python3 -m aucbidi.plot_eye`. The 127 UI of silent far end are on the left and the full-duplex window is on the right. Figures from transistors (schematic).

### Power

From the supply currents of the same lane runs, at 16 Gb/s. The clock lane's transmit path and replica count an eighth, as they serve eight bit-lanes. Figures from transistors (schematic).

| Block group, power (mW) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| serialiser (mux tree, echo tap data) | 0.604 | 0.497 | 0.405 | 0.807 |
| pre-driver and driver | 4.740 | 4.491 | 2.612 | 5.579 |
| replica | 0.927 | 0.977 | 0.464 | 0.981 |
| summing amplifier and echo tap | 1.152 | 0.933 | 0.764 | 1.366 |
| slicers and deserialisers | 0.119 | 0.105 | 0.104 | 0.134 |
| clock lane transmit, an eighth | 0.603 | 0.576 | 0.333 | 0.702 |
| clock lane replica, an eighth | 0.117 | 0.126 | 0.059 | 0.120 |
| clock lane summing copy and detector | 1.113 | 0.917 | 0.741 | 1.304 |
| clock buffer and divider | 0.354 | 0.281 | 0.186 | 0.467 |
| energy of the end per bit (pJ) | 0.608 | 0.556 | 0.354 | 0.716 |

The driver's steered current adds about 0.08 pJ a bit at tt against the driver before it (0.528 pJ).

### Pad

Benches `swing` and `rloss` of the clean-clone run, with the replica at code 16 and the common-mode code at 4. The swing bench sends 32 ones and 32 zeros into a silent matched far end. The return loss is the mixed-mode Sdd11 from 10 MHz to 8 GHz, with the driver held high and then low. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Far pad swing after 32 equal bits (mVppd) | 270.8 | 207.9 | 212.9 | 333.3 | 200 or more | met |
| Launch at this end's pad (mVppd) | 290.3 | 222.9 | 228.3 | 357.4 | | |
| Worst return loss, driver high (dB) | -15.00 | -14.25 | -11.97 | -13.62 | -10 or less | met |
| Worst return loss, driver low (dB) | -15.00 | -14.25 | -11.97 | -13.62 | -10 or less | met |
| Frequency of the worst return loss (GHz) | 8 | 8 | 8 | 0.01 | | |

At ff_cold the driver's legs read 33 to 34 ohm, so the worst return loss lies at the low end of the sweep there.

### Slicer offset

Bench `offset` of the clean-clone `.ci/run` of commit 58aa84a, with 20 fixed mismatch seeds at each corner on the summing amplifier and both slicers. The mismatch is a threshold offset of 25 mV sigma on a one-fin device, falling with the square root of the fin count. Offsets are at the slicer input. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Residual offset after trim, worst seed and slicer (mV) | 136.6 (seed 3, b) | no figure | no figure | 9.80 | 8 or less | not met |
| Seeds with a result | 20 | 15 | 17 | 20 | 20 or more | not met at ss_hot and ss_cold |
| Seeds without a threshold | | 3, 4, 6, 10, 20 | 3, 4, 15 | | | |
| Worst residual over the seeds with a result (mV) | | 66.5 (seed 15, b) | 107.0 (seed 6, b) | | | |
| Worst offset before trim (mV) | 53.0 | | | 58.0 | | |

At tt slicer b of seed 3 keeps its last decision, and its trim loop runs to code -31 and times out, so its rising and falling thresholds lie at +32.0 and -136.6 mV. The trim step is about 3.2 mV at most codes, but two steps are not binary in effect (7.1 to 9.7 mV from code 3 to 4, and 4.5 to 8.4 mV from 7 to 8), and the sign-sign loop can keep a whole step. On the driver before its steered current (clean-clone run of commit 61dc305, same seeds) the residual was 8.76 mV at tt and 8.50 mV at ff_cold.

![Slicer offset before and after trim](plots/offset_histogram.png)

The histogram holds both slicers of every seed that gave a result in the run of the table, drawn by `python3 -m aucbidi.plot_offset`; values beyond ±60 mV are drawn in the end bins. Figures from transistors (schematic).

### Clock detector

Bench `detector` of the clean-clone `.ci/run` of commit 5f5d38c, with nominal devices. It runs the clock lane as built through the 12 mm line to the far-end model and judges the detector as the sequencer uses it: the zero with the summing copy's inputs shorted, the far clock slipping through every phase against every detector phase with the own clock muted (as clock detect listens) and again with it running at code 16 (as the monitor compares), the own residual with the far end matched, and the muted own clock with the far pad open. A far phase, of sixteen in a UI, is missed when no detector phase samples the far clock above the threshold. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | Target | Status |
|---|---|---|---|---|---|---|
| Zero code / zero flag | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | flag 0 | met |
| Static threshold at code 7 (mV) | 28.9 | 29.7 | 30.5 | 25.4 | | |
| Detector phases of 4 counting the own clock as a clock, far end matched / pad open | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | met |
| Far phases missed with the own clock muted, of 16 | 0 | 0 | 0 | 0 | 0 | met |
| Far margin / echo margin (mV) | 20.3 / 14.7 | 9.9 / 15.7 | 22.6 / 11.5 | 34.4 / 4.9 | | |
| Monitor at code 16: far phases missed, margin (mV) | 0, 11.2 | 0, 1.4 | 0, 14.9 | 0, 16.3 | | |
| Muted own clock with the far pad open, largest sample (mV) | 0.7 | 0.5 | 20.9 | 0.8 | | |

The targets of this table are the project's own and not rows of the specification. The far margin is the worst far phase's best sample less the threshold, and the echo margin is the threshold less the largest sample of the own runs. The muted pre-driver carries no clock current, so with the far pad open the muted clock leaves under 1 mV at tt, ss_hot and ff_cold. The open-pad run mutes the own clock at 1.2 ns, and at ss_cold it samples the end's start-up, which has not decayed by then, so its largest sample there reads 20.9 mV, and the figure stands as an open item. The monitor keeps 1.4 mV at ss_hot at the reset code 16, and its margin grows with the clock lane's median code. Over eight mismatch seeds at ss_hot (`make detector-seeds`), run on the sequencer and driver before this release's fixes, no seed missed a far phase with the own clock muted (far margin 6.0 mV at worst), and at code 16 the monitor missed 1 to 3 far phases at seven seeds.

### Blocks

Block benches (`benches/blocks/`) each run through `signoff sim signoff/aucbidi.toml BENCH --corner CORNER` on the schematics. The driver and replica rows are from the driver and replica of this release, and the other rows from blocks that this release did not change. No row of the specification uses these benches, and the targets are the design's. Figures from transistors (schematic).

| Bench, figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| driver, current-source headroom, far end driving a one (mV) | 171 | 195 | 152 | 150 | 100 or more |
| driver, output impedance high / low leg (ohm) | 38.0 / 38.0 | 43.1 / 43.6 | 59.4 / 46.2 | 33.0 / 34.0 | 45 to 55 |
| driver, launch on long runs (mVppd) | 285 | 218 | 223 | 354 | 215 or more |
| driver, edge 20-80 % (ps) | 19.0 | 21.2 | 21.7 | 16.9 | 15 or less |
| driver and pre-driver power (mW) | 4.70 | 4.38 | 2.61 | 5.61 | 4.5 at tt |
| replica, mid-run balance code | 12 | 20 | 17 | 7 | inside 0 to 31 |
| replica, edge skew against the pad, positive when later (ps) | +1.09 | +1.57 | +0.20 | +0.77 | 0 |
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

Bench `echo_tap` (`benches/blocks/echo_tap.sp`) run with ngspice outside signoff at three corners. ss_cold was not run. The last row comes from the fit of the clean-clone run's `model` bench, which runs the same bench at every corner. Figures from transistors (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Pulse of one code at the slicer input (mV) | 1.57 | 1.26 | not run | 2.08 |
| Pulse start at half height after the pre-driver input's edge (UI) | 2.59 | 2.39 | not run | 2.71 |
| Pulse width (UI) | 0.96 | 0.94 | not run | 0.96 |
| Code 0 off the line through codes -16 and 15 (mV) | 0.55 | 0.42 | not run | 1.38 |
| Power (uW) | 28 | 21 | not run | 33 |
| Step in the fit, mean of a rising and a negated falling edge (mV a code) | 1.51 | 1.03 | 1.41 | 1.91 |

A positive tap code gives a negative pulse after a rising own edge. `en` low or `mute` high turns the tap's current off. The tap is unchanged in this release. A switch clock taken through a delay line inside the cell was tried and not kept, because it left 20.8 mV of residual echo at ff_cold and took the model agreement there past its limit.

### Model

Bench `model` of the clean-clone `.ci/run` of commit 5f5d38c, on the logic and circuits of this release. Two model ends with the logic, each fitted to the transistor blocks at the corner, come up from reset and then run PRBS7 in full duplex on all eight bit-lanes. Figures from the model.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Reset to ready, both ends (us) | 7.98 | 8.53 | 7.98 | 7.98 | 10 or less | met |
| Stuck bit-lane timed out with its flag | 1 | 1 | 1 | 1 | 1 | met |
| PRBS7 bit errors, both directions, eight bit-lanes | 0 | 0 | 0 | 0 | 0 | met |
| Bits compared in each direction, eight bit-lanes | 912,768 | 912,768 | 912,768 | 912,768 | 100,000 or more | met |
| Replica code, tap code of end A's bit-lane 0 | 13, -2 | 20, -4 | 17, -2 | 7, -2 | | |
| Slicer trims a, b of end A's bit-lane 0 | 0, -7 | 0, -7 | 0, -8 | 0, -7 | | |
| Clock lane replica code | 14 | 20 | 18 | 8 | | |
| Residual echo, worst phase, with the tap (mV) | 12.2 | 14.1 | 9.0 | 21.2 | | |
| Residual echo, worst phase, without the tap (mV) | 14.7 | 11.1 | 11.5 | 18.2 | | |
| Far pad's part of the echo, later than 1.5 UI (mV) | 10.2 | 7.0 | 9.3 | 12.7 | | |
| Muted launch of both ends against data mode, slicer input (mV), from the fit's transistor runs | 0.001 | 0.032 | 0.006 | 0.004 | 1 or less | met |

The worst bring-up that the sequencer allows is 8.90 us (see [Bring-up](#bring-up)). At ss_hot ready comes 0.56 us later than at the other corners, and why was not analysed. The model's slicers take a fixed-seed offset draw, so its trims differ from those of the transistor lane, which trains without mismatch. The echo without the tap comes from a second run in which the tap's step is 0 at both ends (`+no_tap`) and the link trains again. On this release the tap lowers the model's worst-phase echo by 2.5 mV at tt and 2.5 mV at ss_cold and raises it by 2.9 mV at ss_hot and 3.0 mV at ff_cold. The tap's loop settles on another code for threshold changes well under 1 mV, and why it settles above the echo without the tap was not analysed.

The model holds no noise or jitter. Its bit counts show that the trained link carries data at the corner's fitted responses, and they prove no error rate.

### Link budget

The budget (`aucbidi/budget.py`) turns one corner's fitted model parameters into a statistical eye at a bit error ratio of 1e-12. Bench `model` prints two of its figures at every corner, from its own fit and at the replica and tap codes that the logic found for end A's bit-lane 0. The table gives them from the clean-clone run of commit ef33360. They are model estimates under the assumptions listed below, and none is a measured error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Status |
|---|---|---|---|---|---|---|
| Eye width at 1e-12, worst own-launch phase (UI) | 0.654 | 0.546 | 0.598 | 0.690 | horizontal margin 0.2 or more, stretch | met |
| Eye height at 1e-12 at the centre of that width (mV) | 107.2 | 48.0 | 72.5 | 164.1 | | |
| Replica code, tap code | 13, -2 | 20, -4 | 17, -2 | 7, -2 | | |

The breakdown below was run at tt only, by `python3 -m aucbidi.budget` on the committed typical-corner parameters (`tests/cases/model/tt_params.txt`, the fit at tt that bench `model` ran on this release's circuits), at the replica code 13 and tap code -2 that the logic finds on them. The breakdown was not run at the other corners.

| Figure at tt, committed parameters | Value |
|---|---|
| Eye width at 1e-12 (UI) | 0.654 |
| Eye height at 1e-12 at the centre of that width (mV) | 107.2 |
| Width and height without noise or jitter (UI, mV) | 0.811, 127.8 |
| Width and height without the own echo (UI, mV) | 0.722, 127.6 |
| Centre of the 1e-12 opening from the model's sampling instant (UI) | -0.019 |
| Main cursor at the model's instant (mV) | 99.3 |
| Residual echo, peak distortion at the worst phase (mV) | 12.5 |
| Threshold offset, one trim step (mV) | 4.25 |
| Line alone, Sdd21 at 8 GHz (dB) and pulse peak | -3.0, 0.850 |

The budget assumes the following:

- Noise of 2 mV rms, Gaussian, at the slicer input (1.8 mV at the pad with the fitted summing gain of 0.90 at tt).
- Jitter of a dual Dirac of 3 ps peak to peak (the duty-cycle error) and 0.5 ps rms of Gaussian random jitter on the sampling instant.
- A decision threshold one trim step from the eye's middle, because the trim loop leaves up to one step of offset. The step is the largest threshold change per code in the fitted trim table (4.25 mV at tt on the committed parameters).
- Far bits that are independent and equally likely, with every pattern counted, so the eye is smaller than that of a PRBS7 run.
- Own bits independent of the far bits, and the worst of the 16 phases of the own launch against the far sampling instant.

It leaves out the summing amplifier's and the slicers' mismatch beyond one trim step, the slicer's hysteresis at large trim codes, the difference between rising and falling steps, the summing amplifier's limited input range, crosstalk, supply noise and ends at different corners. With the worst residual offset that the transistors gave at tt on the earlier driver (8.76 mV) as the threshold, the width at tt on the committed parameters is 0.620 UI. The height at ss_hot (48.0 mV in the run of the table above) is the smallest of the four corners, and what sets it has not been analysed.

![Bathtub at tt](plots/bathtub.png)

The bathtubs are drawn by `python3 -m aucbidi.plot_bathtub` from `tests/cases/model/tt_params.txt` at replica code 13 and tap code -2, the parameters of the breakdown above. The left panel holds every own-launch phase with the worst in colour, and the right panel the error ratio against the threshold at the centre of the worst phase for height. Model estimate.

### Wire loads

No analog block is drawn, so the schematics carry estimated wire loads, 0.15 fF on a local net and 2 fF on a net that crosses the slice, scaled by `cscale`. In place of an extracted layout, `make wireload` (`python3 -m aucbidi.wireload`) copies the netlists with every wire load on the driver's and summing amplifier's nets doubled and reruns `lane`, `swing`, `rloss` and `offset` at every corner through `signoff sim` on the copy. The doubled loads are those on the pads, the follower sources, the summing nodes and outputs, and the loads that the pre-driver, replica, echo tap and `summing_short` place on the nets they share with those two cells. The pad's own 150 fF is not a wire load and is unchanged. The wire-load report of the project lists every doubled capacitor.

The lane and offset rows are from the design before the driver's steered current (commit b40d8f7), against the clean-clone run of commit 61dc305 of the same circuits. The tt and ss_cold lanes used the logic of that commit. The ss_hot and ff_cold lanes used a sequencer with a detector threshold of 7 steps in place of 13, and there the logic chose tap code -3 in place of -2. The swing and return-loss rows are on this release's driver (commit 9a6e373), normal and doubled, through `signoff sim` at each corner. Figures from transistors (schematic).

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

Doubling the wire loads moves no margin by more than 4.3 mV or 0.02 UI, and the 4.3 mV that the ss_hot eye gains comes with the change of logic and tap code. The errors at ss_cold are all at the far end's ideal receiver, in both runs. On this release's driver the return loss keeps 1.88 dB or more to the limit with the loads doubled. On the earlier driver the doubled loads took it from -10.07 to -9.95 dB at ss_hot, past the limit. The lane and offset rows were not run again on this release's driver, and at ss_hot and ss_cold the offset bench gave no figure in either run.

## Logic implementation

The link logic goes through the kit's stock OpenROAD flow on asap7, from synthesis to the routed layout and its final report (bench `flow`, `make flow`). Synthesis maps to the slow Liberty. Placement, the clock tree, routing and the final report then time the logic at the kit's two library corners in one session, SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C. These are the library's corners and not the IP's. The logic uses the kit's low-threshold cells.

| Clock and port | Period | Drives |
|---|---|---|
| `clk_word` | 1000 ps (1 GHz) | registers, sequencer, calibration loops, PRBS7, the word side of both gearboxes |
| `clk_ser` | 500 ps (2 GHz) | transmit gearbox output `tx_d`, detector samples `det` |
| `clk_rx` | 500 ps (2 GHz) | receive gearbox input `rx_d` and its FIFO write side |

Each port has a fifth of its clock's period outside the logic, input and output alike. `clk_word` and `clk_ser` come from one source, so their crossings are timed as synchronous. The receive FIFO's write pointer crosses from `clk_rx` into two `clk_ser` flip-flops as a Gray code, and both crossings out of `clk_rx` (into `clk_ser` and `clk_word`) are bounded to one receive period with no hold check. A derate of 5 %, early and late, applies to cell and net delays on data and clock paths. The bench measures the derate as the ratio of the worst register path's arrival with and without it, rather than reading it back from the constraints.

The figures come from bench `flow` of the clean-clone `.ci/run` of commit 8659294, on the logic of this release, on four threads. Figures from the routed layout with the parasitics that OpenRCX extracted.

| Figure | Value | Limit | Status |
|---|---|---|---|
| Violations, DRC after routing plus antenna nets | 0 | 0 | met |
| Worst setup slack, slow / fast (ns) | 0.026 / 0.180 | 0 or more | met |
| Worst hold slack, slow / fast (ns) | 0.041 / 0.016 | 0 or more | met |
| Derate, measured (%) | 5.0 | 5 or more | met |
| Periods read from the flow, `clk_word` / `clk_ser` / `clk_rx` (ns) | 1 / 0.5 / 0.5 | | |
| Cells after synthesis | 13,781 (1,848.5 um2) | | |
| Core utilisation after floorplan | 30 % | | |
| Wall time and CPU time of the flow | 22.9 min, 42.5 CPU minutes, on four threads | | |

The planted layout fault of the flow rows types the derate as 0.995 and 1.005. On the synthesised netlist, in one OpenSTA session at both corners, it measures 0.5 %, below the limit. CI runs it through a whole flow in its fault stage.

## Running the model without the PDK

The model and the logic need only Verilator 5 (the model uses `--timing`). You need no ngspice, PDK or signoff, because the typical-corner parameters are committed in `tests/cases/model/tt_params.txt`, fitted on this release's circuits. Parameter files for the other corners, and for the driver of this release, are written by the fit (`python3 -m aucbidi.fit`), which runs ngspice on the transistor blocks and so needs the PDK. The model does not run in Icarus.

From the repository root, build the testbench and run two ends from reset:

    verilator --binary --timing -j 2 -f model/files.f rtl/*.sv model/tb_model.sv --top-module tb_model --Mdir build/model -o tb_model
    build/model/tb_model +params=tests/cases/model/tt_params.txt +run=bringup_prbs

The run `bringup_prbs` waits up to 50 us for both ends, prints the codes and trims of every bit-lane, turns PRBS7 on at both ends and runs until every bit-lane has counted 100,000 bits each way. `+run=stuck +stuck_a=5` checks that a bit-lane whose slicer offset lies beyond its trim range times out with its flag, and `+run=echo` measures the residual echo at the codes found. The model's guide (Real-number model, section Building and running) lists every plusarg.

These two commands were run on the `model/`, `rtl/` and parameter file of this release, with Verilator 5.046 on eight cores shared with other simulations (load average about 8). The build took 22 s of wall time (40 CPU seconds) and the run 1.0 s. It printed `calibration_us = 7.975`, `bit_errors = 0` and `bits_each_way = 912768`, with replica code 13 and tap code -2 on end A's bit-lane 0 and `level_warnings = 0`. These are figures from the model, without noise or jitter, and they prove no error rate.

The logic's reset test runs in Icarus Verilog. It holds reset with every clock running and counts the output bits and registers that are X or Z during and after reset:

    iverilog -g2012 -o reset_test.vvp -s reset_test rtl/*.sv benches/logic/reset_test.sv
    vvp -n reset_test.vvp

On commit 8c21f19 it printed `reset_unknowns = 0` in under a second, and the logic bench of this release prints the same.

## What is not met

This release is not signed off. `signoff run signoff/aucbidi.toml --release`, run once in a clean clone of commit 1a2084a, ended with `SIGNOFF FAIL`: the four open rows of the specification (`prbs_corners`, `model_agreement`, `offset_residual` and `offset_seeds`) fail there, while the other 23 rows, the lock and the four faults passed. The items below miss the specification's limits or the design's own targets, or were not run. Each gives its figure from the clean-clone run of commit 5f5d38c unless another run is named.

- At ss_cold the far end's ideal receiver makes 2 errors in 289 bits on the transistor lane, while this end's slicers and deserialisers make none. The cause has not been analysed. On the driver before its steered current the lane made 43 errors there. Four attempts at the driver bias are recorded in the failure notes.
- The model's eye is 24.5 % above the transistors' at tt (106.4 against 85.4 mV) and 21.3 % at ss_cold (128.5 against 106.0 mV), against 20 %.
- The transistor slicers sample 0.125 UI after the eye centre at tt, 0.105 UI at ss_hot and 0.112 UI at ss_cold, outside the design's budget of 0.1 UI, while the model's clock path puts the eye centre at the instants. The launch copy follows the receive buffer within 3.9 ps over corners, and the own clock's residual on the clock pair moves the received clock with the far phase by up to about 8 ps.
- The residual slicer offset after trim is 136.6 mV at tt and 9.80 mV at ff_cold over 20 seeds, and has no figure at ss_hot (15 seeds gave a threshold, worst 66.5 mV) and ss_cold (17 seeds, worst 107.0 mV), against 8 mV and 20 seeds (clean-clone run of 58aa84a). At tt slicer b of seed 3 keeps its last decision and its loop runs to code -31. On the earlier driver it was 8.76 mV at tt and 8.50 mV at ff_cold. Two steps of the trim are not binary in effect, and the slicer keeps its last decision. A fourth attempt, a trim of identical unit switches, evened the steps (1.3 to 1.8 mV) but made the slicer keep its last decision at every corner and cut the range to 52 mV at ff_cold, so it was not kept.
- On the driver bench the driver's legs read 38.0 / 38.0 ohm at tt, 43.1 / 43.6 at ss_hot, 59.4 / 46.2 at ss_cold and 33.0 / 34.0 at ff_cold, against the design's 45 to 55 ohm, and its edges take 16.9 to 21.7 ps against 15 ps. The follower's current moves with the line current (1 to 2 mA a leg), which is as large as its bias, so no bias holds its gm. The pad rows are met all the same. Finding V3 of the review of the fourth revision stays open in part for this reason. The driver and pre-driver draw 4.70 mW at tt against the design's 4.5 mW.
- On its block bench the summing amplifier's gain falls to 0.75 at ss_hot against 0.9 to 1.1 (0.74 in the fit of the clean-clone run), with its output common mode at 400 mV, on the edge of its range. The pair gain is bounded by the load drop at 0.665 V. Seven cuts are recorded, the last a gain servo that held the gain within 0.87 to 1.08 but left 9 to 27 mV of linearity error.
- The slicer bench prints no figure at ss_hot and ss_cold. Through the summing amplifier at ss_hot the slicer's thresholds at large codes depend on its previous decision (code +16: 134.9 mV after zeros and 0.7 mV after ones), because its decision comes late at the amplifier's 400 mV output common mode. The trim range is 81 mV at ff_cold against 90 mV.
- The loss-of-clock monitor keeps 1.4 mV of margin at ss_hot at the clock lane's reset code 16. On the earlier driver seven of eight mismatch seeds at ss_hot missed 1 to 3 far phases at that code (down to -8.1 mV). The model puts the clock lane's code at 20 at ss_hot, and the margin at that code has not been measured on transistors.
- With its clock running and the far end matched and silent, the clock lane's own residual comes within 4.9 mV of the threshold at ff_cold, which is the monitor's margin against a stopped far clock. With the far pad open the muted clock lane leaves under 1 mV at tt, ss_hot and ff_cold, but at ss_cold the open-pad run samples the end's start-up and reads 20.9 mV, 9.6 mV under the threshold.
- A far end that restarts during the slots is noticed and the link is up again within 11,201 word cycles, but a step that the restart starved of the far clock keeps its sticky flag, and that end waits for a restart by register. Findings X1, X3 and X4 of the review of the sixth revision stay open in part: the monitor's margin at ss_hot under mismatch (only the retry rule is built), this starved step, and the muted leak, which has not been run over mismatch seeds.
- Across two dies at different corners the receiver samples late by its own buffer delay less the sender's copy delay, up to 9.3 ps. The transistor lane at ss_hot against an ff_cold far end made 25 errors in 264 bits each way (23 at this end's slicers). On the model, pairs with one end at ss_hot and the other at ss_hot or ff_cold did not reach ready, and ss_cold was not fitted. These runs were made on earlier cuts, before this release's driver and sequencer.
- The corners that cross the locked ones were last run as a whole, outside CI, before the driver's steered current and this release's clock detect. There the summing amplifier's gain spanned 0.62 to 1.22, the far pad swing fell to 176 mVppd with slow transistors and fast passives, the offset residual reached 102 mV at ff_cold with slow passives, and the detector missed 3 to 6 far phases wherever it ran. Benches whose decks do not name the passive scale have no figure at the three crossings that set it. On this release's driver the two crossings that move only the supply and temperature give legs of 52.1 / 46.1 ohm (ss at -40 °C and 0.735 V) and 29.6 / 31.7 ohm (ff at 125 °C and 0.665 V), far pad swings of 275.5 and 265.2 mVppd and return losses of -12.85 and -12.17 dB.
- The transistor end (`end_one_lane`) ties the clock lane's enable, mutes, common-mode code and replica code to the bit-lane's nets, so the transistor lane runs the clock lane at the bit-lane's replica code. The logic drives the clock lane from its own controls and the median of the eight replica codes.
- CI misses its 30-minute aim: the clean-clone `.ci/run` of commit a8146e7 took 37.2 minutes and 226 CPU minutes on 8 cores. The flow took 23.8 minutes and 44.0 CPU minutes on four threads, and 13.3 minutes and 40.2 CPU minutes again with the layout fault, against 15 minutes and 60 CPU minutes. Every bench took about half the CPU time of the run of commit 260945f (72.9 minutes, 509 CPU minutes), the unchanged ones too. The lane, model, offset and detector benches keep two or three runs going at once, where the CI rules give every run but the flow and the fit one thread. The cause and the attempts are in `doc/failures/ci-time.rst`.
- Not run on this release when this was written: the budget's breakdown at corners other than tt and on this release's parameters, the echo tap bench at ss_cold (the fit gives its step there), and the lane and offset rows of the wire-load report on this release's driver.
