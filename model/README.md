# Real-number model

The model runs one or two ends of aucbidi in SystemVerilog with real numbers, fast enough for bring-up and long PRBS runs with the real logic. It is built with Verilator and is not meant for Icarus.

## How it computes

The analog path is linear up to the slicer, so every node is a superposition of step responses on a grid of a sixteenth of a UI (3.90625 ps). The parameter file gives each step as 640 points (40 UI) after the launch edge. Every symbol of the driver is +1/2, -1/2 or 0 (disabled), and the level at UI k and sub-phase f is

    v = sum over m = 0..40 of x[k-m] * (s[16m+f] - s[16(m-1)+f])

with s taken as 0 before the edge and as its last point after the table ends. The pulse tables in brackets are built once for every sub-phase whenever a code changes, so a sample costs one 41-term sum for the own launch, one for the replica and one for the far end.

The slicer input is

    v = single_pole(gain * (pad - replica)) + tap_code * tap_step + single_pole(gain * through) + sum_offset

where pad, replica and the tap are driven by the own symbols (the replica's symbols are zero while it is muted on its own) and through by the far end's symbols. The single pole is applied to every table with a discretisation that is exact for a signal linear between grid points. A slicer decides 1 when v plus its offset exceeds the threshold of its trim, interpolated between the measured trim codes. Its offset is a fixed-seed normal draw of `offset_sigma`.

A muted bit-lane driver launches the symbol `mute_symbol` in place of its data. It stands for the level that the pre-driver leaves with the logic's muted word of zeros, measured on transistors with both ends muted through the line (`mute.sp`), so a muted end adds it at its own slicers and, through the line, at the far end's. The replica takes it too unless it is muted on its own. The clock lane's muted leak is judged on transistors by the detector bench and is not modelled.

The delayed echo tap's table `tap_step` is measured on the tap circuit: its own contribution at the slicer input for one code and one rising own edge, with t = 0 at the pre-driver input like every other table. It already holds the round trip, the one-UI pulse on each transition and the summing amplifier's output pole, so it takes neither gain nor pole in the model. A positive code gives a negative pulse after a rising edge, which is the sign that cancels the far pad's reflection at a negative code.

## Blocks

| File | Block | Contents |
|---|---|---|
| `aucbidi_model_pkg.sv` | parameters | grid constants, the parameter reader, interpolation, trim decoding, PRBS7, the normal draw, the worst-echo search |
| `driver.sv` | driver and launch | symbol history from `tx_d` at each `clk_ser` edge, d7 first, one word after capture |
| `line.sv` | pad and line | `pad_step` for the own launch, `through_step` of the far end (or `farend_step` of the bench source), the far symbol history |
| `replica.sv` | replica | step at the code, linear between the two nearest measured codes |
| `echo_tap.sv` | delayed echo tap | the measured table scaled by the tap code |
| `sum_amp.sv` | summing amplifier | gain and pole on every table, the slicer-input sum, the worst echo over every phase |
| `slicer.sv` | slicer | offset draw, threshold at the trim, decision |
| `clock_buffer.sv` | clock buffer and launch copy | sampling instant after the far launch edge |
| `clock_divider.sv` | clock divider | `clk_rx` and the index of the last sampled bit, from the far clock |
| `deserialiser.sv` | deserialiser | `rx_d` at each `clk_rx` edge, rx7 the oldest bit |
| `detector.sv` | clock detector | a slicer on the clock lane's summing output at `det_phase` |
| `lane.sv`, `clock_lane.sv` | bit-lane, clock lane | the blocks of one lane; the clock lane sends 1010 and receives the far clock |
| `end.sv` | one end | `aucbidi_logic` (instance `logic_core`), eight bit-lanes, the clock lane and the end's assertions |
| `link.sv` | two ends | clocks, knobs and the training trace |
| `tb_model.sv`, `tb_agree.sv` | testbenches | see below |

## Timing

Each end launches symbol k at `k * UI` after its first `clk_ser` edge plus `copy_delay`, and the tables start at that edge. End B's clocks are late by `+phase` sixteenths of a UI. A far bit is sampled at its launch edge plus the eye centre of the through response at the slicer input (the middle of the points where the pulse is within 2% of its peak), plus this end's `buffer_delay`, less the far end's `copy_delay`, rounded to the grid. The clock lane launches its 1010 pattern half a UI and `skew` later than the data, and the detector samples it at 0, 0.5, 1.0 or 1.5 UI after a `clk_ser` edge and hands the decision over at the next edge.

`clk_rx` runs only while the far clock lane sends, the own clock lane is enabled and its inputs are not shorted. It rises two UI after the last bit of a word is sampled. Slicer a takes the bits that land on the odd outputs (rx7, rx5, rx3, rx1), whatever the rotation and latency knobs, so that the logic's trims always reach the slicer they were meant for.

## Building and running

Build from the repository root. `model/files.f` holds the model's sources and the options it needs.

    verilator --binary --timing -j 2 -f model/files.f rtl/*.sv model/tb_model.sv --top-module tb_model --Mdir BUILD -o tb_model

The build takes about 20 s of wall time on two cores. `tb_agree` needs only the blocks up to `lane.sv` and no logic.

### Link knobs

| Plusarg | Effect |
|---|---|
| `+params=PATH` | parameter file for both ends, required |
| `+params_b=PATH` | parameter file of end B, for two ends at different corners |
| `+seed=N` | mismatch draw of every slicer (default 1) |
| `+no_mismatch` | no slicer offset is drawn, as in the transistor lane |
| `+phase=N` | end B late by N sixteenths of a UI, 0 to 15 |
| `+latency_a=N`, `+latency_b=N` | extra receive latency in bits, 0 to 31 |
| `+rotation_a=N`, `+rotation_b=N` | divider start state, 0 to 7; each step closes the word one bit later |
| `+stuck_a=L` | slicer a of end A lane L offset by 1 V |
| `+active_b=1` | end B's data lanes send PRBS7 from time 0 whatever its logic says |
| `+absent_b=1` | end B launches nothing and sends no clock |
| `+det_offset_a=V` | extra offset of end A's detector, in volts |
| `+no_tap` | `tap_step` is 0 on both ends |
| `+trace=PATH` | training trace of end A lane 0, one row at each change |

`python3 -m aucbidi.plot_training TRACE --run "DESCRIPTION" --output FILE.png` draws a trace, with the run named in the title.

### tb_model

`+run=NAME` picks the run. Both resets are released together at 200 ns, and every limit is a count of word clocks.

| Run | What it does | Figures |
|---|---|---|
| `bringup_prbs` | waits up to 50 us for both ends, prints the codes, turns PRBS7 on at both ends, waits 1 us, clears the counters and runs until every lane has counted 100,000 bits | `calibration_us_a`, `calibration_us_b`, `calibration_us`, codes and trims of every lane, `bit_errors_ab`, `bits_ab`, `bit_errors_ba`, `bits_ba`, `bit_errors`, `bits_each_way` |
| `stuck` | with `+stuck_a=L`, runs until end A is flagged and past its slot steps | `stuck_lane_flag`, `offset_timeout`, `other_lane_flags`, `stuck_flagged` |
| `echo` | brings both ends up and takes the own-data echo at the codes found, over every sub-phase, for PRBS7 | `tap_enabled`, `echo_worst_mv`, `echo_far_pad_mv` (the part of the echo later than 1.5 UI after the edge, without the tap), per lane and per end |

Every run also prints `level_warnings`, the count of samples outside the summing amplifier's linear range. A run that cannot reach the state it needs ends with `$fatal` after printing what it has.

### tb_agree

One lane of end A against the far-end bench source, with no logic and no mismatch. Near bit 0 (PRBS7, seed 0x7F) leaves at the first launch edge. The far source is silent and sends PRBS7 with seed 0x1D from `16 * far_start + far_phase` grid points after that edge.

| Plusarg | Effect (default) |
|---|---|
| `+params=PATH` | parameter file, required |
| `+code=N`, `+tap_code=N`, `+trim_a=N`, `+trim_b=N` | replica code (16), tap code (0), signed slicer trims (0) |
| `+far_start=N`, `+far_phase=F` | far start in UI and sixteenths (143, 0) |
| `+far_rotation=R` | far PRBS7 started R bits into its period (0), as the transistor lane does to reach an alignment |
| `+bits=N`, `+skip=N` | far bits compared, after skipping the first ones (290, 8) |
| `+sample=G` | sampling instant in grid points after the far edge (the eye centre of `farend_step`) |
| `+out=PATH` | slicer input and expected far bit at every sampling instant |
| `+sweep` | every alignment of the two PRBS7 streams and every far phase, in steady state |
| `+echo` | the own-data echo over every sub-phase at the code and tap, as in the `echo` run |

It prints `bits`, `bit_errors`, `eye_height_mv` (min of the ones less max of the zeros) and `silent_echo_mv` (largest slicer input at the instants while the far source is silent), or with `+sweep` the `worst_alignment`, `worst_phase`, `worst_eye_height_mv` and `best_eye_height_mv`, or with `+echo` the `echo_mv` and `echo_far_pad_mv`. The worst case is reproduced by `+far_start=` the alignment (plus any multiple of 127) and `+far_phase=` the phase.

## Assertions

| Check | Severity |
|---|---|
| the sequencer steps in order: bias settle, detector zero, clock detect, the slot steps, ready, read from STATUS while the register port addresses it | error |
| `clk_ser` twice in every `clk_word` period, and `clk_rx` within 1 us while the logic is in its offset, quiet, latency, echo or tap step | error |
| codes, trims and controls known | error |
| codes and trims inside the fitted tables | warning, once a lane |
| slicer input inside the summing amplifier's linear range (225 mV times the gain, offset excluded) | warning, counted |

## Limits

The model is linear and noiseless. It has no crosstalk, jitter, common-mode behaviour or supply noise, and the line and both pads are fixed by the tables of the corner. A code change applies at once to the whole history. The far end's launch reflecting from this end's driver is only as good as the fitted `through_step`.
