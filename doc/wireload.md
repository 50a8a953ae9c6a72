# Wire loads

No analog block of aucbidi is drawn, because the ASAP7 kit has no analog layout here. The schematics carry estimated wire loads instead, as capacitors whose schematic comment says "wire": 0.15 fF on a local net and 2 fF on a net that runs across the slice, both scaled by the corner's `cscale`. In place of an extracted layout, this report reruns every margin on the transistor schematics with the wire capacitors on the driver's and summing amplifier's nets doubled.

`make wireload` (`python3 -m aucbidi.wireload`) reads the wire loads from the schematics and copies every netlist from `build/xschem` to `build/wireload/xschem`, with the value of each selected capacitor multiplied by 2. It then runs the benches `lane`, `swing`, `rloss` and `offset` on the copy at every locked corner, through `signoff sim signoff/aucbidi.toml BENCH --corner CORNER -D netlists=build/wireload/xschem`, each into its own folder under `build/wireload/doubled/`. Without `--baseline` it runs the same benches on the normal netlists as well, under `build/wireload/normal/`. The table goes into this file between the markers below.

The doubled wire loads are:

- every wire load in `driver` and `sum_amp`: pads, follower sources, summing nodes and outputs, and the bias, tail and enable nets of both cells,
- the wire loads that other cells place on nets they share with those two: the pre-driver's outputs (the driver's inputs), the replica's outputs (the summing amplifier's replica inputs), the echo tap's outputs (the summing outputs) and the clock lane's `summing_short` outputs (the inputs of its summing copy).

The pad capacitance of `pad_esd` (150 fF a leg) is the pad's own and is not a wire load, so it is unchanged. The slicer has no wire load on its inputs. Each cell serves the bit lane and the clock lane alike, so the clock lane's driver and summing copy get the same doubled loads. The script stops with an error when a cell that should carry wire loads on those nets has none, when a capacitor named in a schematic is not in its netlist, or when a netlist is older than its schematic (run `make netlist` first).

| Option | Effect |
|---|---|
| `--baseline FILE` | takes the normal netlists' figures from a TOML file (a `source` line naming the run, then a table `[CORNER.BENCH]` of every figure, `"no figure"` where the run gave none) instead of running them |
| `--corner NAME` | runs at this corner only and leaves this file alone |
| `--collect` | rebuilds the table from the runs already in `build/wireload/` |
| `--jobs N` | benches at once other than `offset` (default 2) |

At most two ngspice processes run at once: two benches share them, each lane fit taking one worker (`AUCBIDI_FIT_WORKERS`), and `offset` runs alone with two (`OFFSET_JOBS`). The lane takes 31 to 43 minutes a corner in this mode, most of it the fit on one worker and the transistor deck, and the whole doubled side took about 100 minutes on a machine shared with other simulations.

<!-- wire loads: start -->
`make wireload` (`python3 -m aucbidi.wireload`) copies the netlists with every wire load on the driver's and summing amplifier's nets multiplied by 2 and runs the benches lane, swing, rloss, offset on the copy through `signoff sim` at every locked corner. The figures come from the transistor schematics with the doubled wire loads. The baseline is the clean-clone signoff run at commit 61dc305 (transistors, schematic), whose circuits, decks and benches are those of this run.

| Figure at tt | Baseline | Wire loads doubled | Change | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 0 | 0 |
| Bits compared in each direction | 264 | 264 | 0 | 254 or more |
| Eye height at the slicer input (mV) | 102.1 | 99.7 | -2.4 | 50 or more |
| Eye width (UI) | 0.722 | 0.722 | 0.000 | 0.6 or more (stretch) |
| Residual echo, worst phase (mV) | 17.4 | 17.6 | +0.2 | 20 or less |
| Energy of the end per bit sent (pJ) | 0.528 | 0.528 | 0.000 | 1 or less at tt |
| Far pad swing after 32 equal bits (mVppd) | 286.7 | 286.7 | 0.0 | 200 or more |
| Worst return loss, driver high (dB) | -12.79 | -12.64 | +0.15 | -10 or less |
| Worst return loss, driver low (dB) | -12.79 | -12.64 | +0.15 | -10 or less |
| Residual offset after trim, worst seed and slicer (mV) | 8.76 | 8.76 | 0.00 | 8 or less |
| Mismatch seeds with a result | 20 | 20 | 0 | 20 or more |
| Residual offset over the seeds measured, where the bench stops (mV) | no figure | no figure |  |  |
| Seeds measured, where the bench stops | no figure | no figure |  |  |

| Figure at ss_hot | Baseline | Wire loads doubled | Change | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 0 | 0 |
| Bits compared in each direction | 264 | 264 | 0 | 254 or more |
| Eye height at the slicer input (mV) | 84.1 | 88.4 | +4.3 | 50 or more |
| Eye width (UI) | 0.815 | 0.814 | -0.001 | 0.6 or more (stretch) |
| Residual echo, worst phase (mV) | 15.6 | 14.8 | -0.8 | 20 or less |
| Energy of the end per bit sent (pJ) | 0.439 | 0.439 | 0.000 | 1 or less at tt |
| Far pad swing after 32 equal bits (mVppd) | 218.7 | 218.7 | 0.0 | 200 or more |
| Worst return loss, driver high (dB) | -10.07 | -9.95 | +0.12 | -10 or less |
| Worst return loss, driver low (dB) | -10.07 | -9.95 | +0.12 | -10 or less |
| Residual offset after trim, worst seed and slicer (mV) | no figure | no figure |  | 8 or less |
| Mismatch seeds with a result | no figure | no figure |  | 20 or more |
| Residual offset over the seeds measured, where the bench stops (mV) | 53.90 | 53.86 | -0.04 |  |
| Seeds measured, where the bench stops | 17 | 17 | 0 |  |

| Figure at ss_cold | Baseline | Wire loads doubled | Change | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 43 | 41 | -2 | 0 |
| Bits compared in each direction | 264 | 264 | 0 | 254 or more |
| Eye height at the slicer input (mV) | 154.2 | 150.7 | -3.5 | 50 or more |
| Eye width (UI) | 0.812 | 0.793 | -0.019 | 0.6 or more (stretch) |
| Residual echo, worst phase (mV) | 11.4 | 11.3 | -0.1 | 20 or less |
| Energy of the end per bit sent (pJ) | 0.292 | 0.292 | 0.000 | 1 or less at tt |
| Far pad swing after 32 equal bits (mVppd) | 191.9 | 191.9 | 0.0 | 200 or more |
| Worst return loss, driver high (dB) | -4.34 | -4.30 | +0.04 | -10 or less |
| Worst return loss, driver low (dB) | -4.34 | -4.30 | +0.04 | -10 or less |
| Residual offset after trim, worst seed and slicer (mV) | no figure | no figure |  | 8 or less |
| Mismatch seeds with a result | no figure | no figure |  | 20 or more |
| Residual offset over the seeds measured, where the bench stops (mV) | 17.10 | 17.07 | -0.03 |  |
| Seeds measured, where the bench stops | 18 | 18 | 0 |  |

| Figure at ff_cold | Baseline | Wire loads doubled | Change | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, both directions together | 0 | 0 | 0 | 0 |
| Bits compared in each direction | 264 | 264 | 0 | 254 or more |
| Eye height at the slicer input (mV) | 120.4 | 118.3 | -2.1 | 50 or more |
| Eye width (UI) | 0.841 | 0.837 | -0.004 | 0.6 or more (stretch) |
| Residual echo, worst phase (mV) | 23.6 | 23.0 | -0.6 | 20 or less |
| Energy of the end per bit sent (pJ) | 0.682 | 0.682 | 0.000 | 1 or less at tt |
| Far pad swing after 32 equal bits (mVppd) | 351.8 | 351.8 | 0.0 | 200 or more |
| Worst return loss, driver high (dB) | -15.38 | -15.20 | +0.18 | -10 or less |
| Worst return loss, driver low (dB) | -15.38 | -15.20 | +0.18 | -10 or less |
| Residual offset after trim, worst seed and slicer (mV) | 8.50 | 8.50 | 0.00 | 8 or less |
| Mismatch seeds with a result | 20 | 20 | 0 | 20 or more |
| Residual offset over the seeds measured, where the bench stops (mV) | no figure | no figure |  |  |
| Seeds measured, where the bench stops | no figure | no figure |  |  |

Runs without figures:

- offset at ss_hot, doubled wire loads: exit code 1, the command of bench offset exited with 1: offset: error: 3 of 20 seeds gave no result (seeds 3, 4, 6); see build/wireload/doubled/offset/ss_hot/spec/offset/ss_hot/command.log
- offset at ss_cold, doubled wire loads: exit code 1, the command of bench offset exited with 1: offset: error: 2 of 20 seeds gave no result (seeds 3, 4); see build/wireload/doubled/offset/ss_cold/spec/offset/ss_cold/command.log

Runs at revision b40d8f7-dirty. They took 9945 CPU seconds and 98 minutes from the first start to the last end, with at most 2 benches and 2 ngspice processes at once and offset alone.

The wire loads doubled, by cell, instance and net:

| Cell | Instance | Net | Value | Schematic comment |
|---|---|---|---|---|
| `predriver` | C5 | `outp` | 2f | wire across the slice |
| `predriver` | C6 | `outn` | 2f | wire across the slice |
| `driver` | C1 | `enb` | 0.15f | local wire |
| `driver` | C2 | `top` | 0.15f | local wire |
| `driver` | C3 | `xp` | 0.15f | local wire |
| `driver` | C4 | `xn` | 0.15f | local wire |
| `driver` | C5 | `padp` | 2f | wire across the slice |
| `driver` | C6 | `padn` | 2f | wire across the slice |
| `replica` | C28 | `outp` | 2f | wire across the slice |
| `replica` | C29 | `outn` | 2f | wire across the slice |
| `sum_amp` | C1 | `sum_a` | 0.15f | local wire |
| `sum_amp` | C2 | `sum_b` | 0.15f | local wire |
| `sum_amp` | C3 | `lift` | 0.15f | local wire |
| `sum_amp` | C4 | `tail` | 0.15f | local wire |
| `sum_amp` | C5 | `bias` | 0.15f | local wire |
| `sum_amp` | C6 | `mirror` | 0.15f | local wire |
| `sum_amp` | C7 | `bias_source` | 0.15f | local wire |
| `sum_amp` | C8 | `en_b` | 0.15f | local wire |
| `sum_amp` | C9 | `outp` | 2f | wire across the slice |
| `sum_amp` | C10 | `outn` | 2f | wire across the slice |
| `summing_short` | C2 | `sinp` | 0.15f | local wire |
| `summing_short` | C3 | `sinn` | 0.15f | local wire |
| `summing_short` | C4 | `rinp` | 0.15f | local wire |
| `summing_short` | C5 | `rinn` | 0.15f | local wire |
| `echo_tap` | CW50 | `outp` | 0.15f | local wire |
| `echo_tap` | CW51 | `outn` | 0.15f | local wire |
<!-- wire loads: end -->

The doubled wire loads move the margins little, because they are small beside what already loads those nets: each pad leg gains 2 fF beside 150 fF of pad and ESD, and each summing output gains 2.15 fF. The far-end swing and the energy do not move at the printed precision, and the residual offset at tt and ff_cold is unchanged (8.76 and 8.50 mV). The return loss rises by 0.04 to 0.18 dB, so at ss_hot it moves from -10.07 dB to -9.95 dB and misses the specification's -10 dB, which the schematic met by 0.07 dB. The `swing` and `rloss` benches, run again on the normal netlists beside the doubled ones (`build/wireload/normal/`), give the baseline's figures at all four corners to the printed digits, so these moves are the wire loads' own. The eye at the slicer input loses 2.1 to 3.5 mV at tt, ss_cold and ff_cold, and the eye width loses 0.019 UI at ss_cold. The 41 errors at ss_cold are all in the far end's ideal receiver, as the 43 of the baseline are, and this end's slicers and deserialisers make none at any corner. Each lane run compares 264 bits a direction, which shows that the lane closes and proves no error rate.

The lane runs at ss_hot and ff_cold built the logic from a working tree whose sequencer differed from the baseline's (a clock-detect threshold of 7 trim steps in place of 13), and there the logic chose tap code -3 where the baseline had -2. Their lane rows therefore mix the wire loads with the change of logic and codes, and the ss_hot eye gains 4.3 mV. The tt and ss_cold lane runs built the committed logic and found the baseline's replica and tap codes (12 and -4, 18 and -4). The lane at tt, run again on the normal netlists with the changed sequencer, found the same codes and gave the baseline's figures (102.1 mV, 0.7225 UI, 17.36 mV of echo, 0.5282 pJ), so the 2.4 mV that the eye loses at tt is the wire loads' own. The pad benches and the offset bench use no logic and ran on the netlists of the baseline's schematics.

At ss_hot and ss_cold the offset bench stops with an error, as it does in the baseline, because seeds 3, 4 and 6 (ss_hot) and 3 and 4 (ss_cold) give no threshold. Over the seeds it measured, the worst residual is 53.86 mV over 17 seeds at ss_hot and 17.07 mV over 18 seeds at ss_cold, against 53.9 and 17.1 mV in the baseline.
