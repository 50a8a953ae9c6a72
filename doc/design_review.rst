Design review
=============

The architecture was reviewed before design work by reading the specification and the architecture and working concrete cases by hand and with small numerical models of the line. No circuit was simulated for the review itself. Each finding below is kept with its failing case, its severity, the fix now in the design (or the reason for none) and the test or run that covers it. Cases that do not exist yet are named here and stand on the pending list (``signoff/pending``) under keys without a colon.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The received clock passes ``clock_buffer`` (up to 25 ps at ss) and nothing in the data path matches it, so sampling lands late and the far eye at the slicer falls below 50 mV.
     - serious
     - The final data mux of ``mux8`` takes its 8 GHz select through a loaded copy of ``clock_buffer``, fed through an attenuator at the received clock's level. The far-end model delays its launch by the buffer delay that the lane measures at the same corner, and its receiver samples this end's clock crossings after that delay.
     - ``lane.eye_height_mv`` at every corner, and ``sampling_offset_ui`` printed by the lane bench (within 0.1 UI). ``clock_buffer_delay_ps`` is printed by the lane from the block bench at the corner.
   * - R2
     - The terminated line presents about 53 ohm at DC, 60 ohm near 1 GHz and 46 ohm at 8 GHz, which a coded resistor with a quarter pad capacitance cannot follow. The best code leaves 7 to 16 mV of echo and the total reaches 22 to 27 mV.
     - serious
     - The replica load is a coded resistor in series with a parallel R and C that follows the line, centred on four times the mid-run impedance. The echo design target is 12 mV.
     - ``lane.residual_echo_mv`` at every corner. The replica bench prints its load against the line's input impedance from DC to 8 GHz and the worst relative error, ``load_error_max_pct`` of bench ``replica``.
   * - R3
     - Residual echo closes the eye from above and below, so counting it once overstated the eye by 26 mV.
     - serious
     - Eye budget is net gain times far eye less twice the echo, about 80 mV.
     - ``lane.eye_height_mv``, measured at the actual sampling instants.
   * - R4
     - At ss_cold with the far end driving a one, the upper current source of the high leg keeps 55 mV and leaves saturation, so the high leg follows the far data that the replica never sees.
     - serious
     - The pre-driver's low level reaches vss and the followers run at low overdrive.
     - ``headroom_mv`` of bench ``driver`` at every corner, with the far end driving a one (0.1 V or more).
   * - R5
     - Divider states, the gearbox half and FIFO pointers leave the round-trip latency uncertain by 16 bits or more, so the echo loop's mid-run comparisons invert and a good lane times out.
     - serious
     - A latency search sends runs of 16 ones and 16 zeros with the replica muted and finds the offset by correlation. Nothing in the receive path is reset from then until ready. The replica has a ``mute`` input for it.
     - Logic bench cases ``latency_0`` to ``latency_31``: two ends of the model with an extra receive latency of 0 to 31 bits and a rotated receive word reach ready with no flag.
   * - R6
     - A far end that sends from reset turns the offset loop's majority into a coin toss, so it stops within two steps with no flag. Two ends leaving one reset balance together and drive both codes to a rail.
     - serious
     - A quiet check after offset trim moves each trim 3 codes each way and flags an active far end below 99 % constant decisions. A role register orders the two ends' silent steps.
     - Logic bench cases ``far_active`` (the quiet check flags a far end that sends from reset, and neither end reaches ready) and ``roles_swapped``, with ``bring_up``, which also checks that neither end sends data during the other's slot.
   * - R7
     - With the far clock missing, the clock lane's replica at its reset code leaves 10 to 13 mVpp of the own clock at ``clock_buffer``, which squares it, and the link reaches ready with no far end.
     - serious
     - Clock detect is qualified on amplitude by a ``slicer`` on the clock lane's summing output with a threshold of about 30 mV, and keeps running as a loss-of-clock monitor.
     - Logic bench cases ``far_clock_missing`` (far-absent status, no ready and no failure flag) and ``own_clock_echo`` (the own clock's echo alone never passes the detector). The transistor detector bench (``detector`` at every corner) reads the own residual with the far end matched as no clock at every corner, and with the far pad open counts it at ff_cold, which the role confirm rejects; its missed far phases are W1.
   * - R8
     - In receive-only mode, turning the replica off drops the summing nodes by about 100 mV and removes the replica offset that calibration had trimmed out.
     - serious
     - The replica stays biased and muted in receive-only mode, and the offset step reruns on every change into a receiving mode.
     - The summing amplifier bench prints ``offset_shift_mv`` between replica active and muted. Logic bench case ``mode_changes``, with the rerun replaced by kept trims (U4).
   * - R9
     - 254 bits test one alignment of near and far PRBS7, and the full-duplex eye spans 70 to 106 mV over all 127 alignments, so a random-data model cannot agree within 20 %.
     - serious
     - The model runs the same streams, start times and codes as the transistor lane, sweeps all 127 alignments, and the transistor far end starts at the model's worst one.
     - ``lane.model_eye_error_pct`` at every corner. The model sweeps the 127 alignments and 16 far phases, and the lane rotates the far stream and moves the far phase to start at the worst one.
   * - R10
     - A 215 mVppd launch needs followers of about 25 ohm, so driver and pre-driver take about 4.5 mW, not 3.6 mW.
     - minor
     - The energy budget carries 4.5 mW.
     - ``lane.energy_pj`` at the typical corner.

Second review
-------------

The cases below came from a second reading of the architecture and the specification. Each was checked against the design as built; the status column says what was run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - S1
     - Two real ends cannot hand over their silent calibration steps. The end that finishes first sends data, so the other's quiet check flags, and the link never comes up. The same happens in one-way mode and when one end alone drops to clock detect.
     - serious
     - After clock detect each role gets a fixed slot within the 10 us, and each end mutes its data outside its own slot until both slots end. A restarting end first stops its clock, so the other restarts too.
     - Logic bench cases ``bring_up``, ``roles_swapped``, ``late_reset_2us``, ``late_reset_20us`` and ``restart_while_ready`` on two model ends with the real logic, each checking that no end sends data in the other's slot.
   * - S2
     - The slicer samples on the far clock at any fractional phase against the near data. A 2 ps skew between replica and pad paths adds about 17 mV of echo at the near edges, which a mid-bit sample misses.
     - serious
     - The lane's ``residual_echo_mv`` is now the worst over every sampling phase in the UI, with the value at the actual instants printed beside it (``residual_echo_instants_mv``). The model's alignment sweep with fractional phase is not built yet.
     - See the README's results for both figures. The model's sweep over alignment and fractional phase sets the lane's far start (``model_worst_eye_mv``).
   * - S3
     - A slow sender and a fast receiver at different corners mismatch the launch copy and the receive buffer by up to 9 ps (0.14 UI). The lane gives the far end the delay of the same corner, so the error cancels.
     - serious
     - Run the lane with the far end's buffer delay taken from the opposite corner, and keep the buffer's slow-to-fast spread within the 0.1 UI budget.
     - The buffer delay at each corner is listed in the README. The cross-die runs (``make cross``) give 25 errors with this end at ss_hot and the far end's delays from ff_cold, and none at ff_cold against ss_hot; they stand on the pending list.
   * - S4
     - A far end in power-down leaves the clock pair unterminated, so the own clock reflects with about 50 mV at the detector, over its 30 mV threshold, and the near end stays ready.
     - serious
     - Keep the clock pair terminated in power-down, with the clock driver biased and muted.
     - Logic bench case ``far_power_down``: the far end in power-down for 100 us after ready, with its clock pair terminated, and both ends ready again afterwards.
   * - S5
     - The clock detector's threshold is set by trim on a slicer whose own offset (12.5 mV sigma) is never measured, so it can reach zero or exceed the received clock.
     - serious
     - Before clock detect, short the summing copy's inputs (U5), find the zero-offset code of summing copy and detector together with the offset loop, then add the threshold to that code. A zero too high to take the whole threshold raises the detector flag.
     - Logic bench case ``detector_offset`` (25 mV of extra offset on the summing copy and detector, found before the threshold is added). The same run over transistor mismatch seeds waits for the offset bench.

Review of the first transistor lane's revision
----------------------------------------------

The first transistor lane changed the architecture in six places: the forwarded clock is launched late by the line's clock-to-data skew, the launch copy of ``clock_buffer`` is fed through a resistive attenuator, the replica's load floats between its outputs and its mute pulls the follower gates low, the summing amplifier has unequal input resistors and a constant-gm tail, the slicer has a driven output latch, and a code sweep in the lane bench stands in for the echo loop. The revision was reviewed by reading the specification and the revised architecture, with hand arithmetic and a small numerical model of the line, and no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - Two ends at different corners: a slow far end (copy 13.6 ps) against a fast near end (buffer 2.2 ps) samples 11.4 ps early (0.18 UI), and up to 0.245 UI with the copy's own error. The lane gives the far end this end's delay, so the error cancels in the direction the transistors slice.
     - serious
     - Not fixed. The receiver needs its own phase adjustment (an eye-centre search in the sequencer or a delay-locked buffer). The far-end model should take its copy delay from its own corner.
     - ``case_cross_corner`` on the pending list, with the second review's S3.
   * - T2
     - With both ends at one corner, the copy error (3.9 ps), the own clock's residual echo on the shared clock pair (up to 3.2 ps of crossing shift), the skew's drift over corners (1.4 ps) and half the duty-cycle error add to 10 ps, over the 6.25 ps of the 0.1 UI budget.
     - serious
     - Not fixed. The lane prints ``sampling_offset_ui`` at every corner: -0.022 UI at tt, -0.086 UI at ss_hot, -0.007 UI at ss_cold and +0.082 UI at ff_cold, inside the budget but with little to spare at ss_hot and ff_cold, and the relative phase of the two ends' clocks is not swept.
     - ``case_fractional_phase`` on the pending list.
   * - T3
     - Every clock available to the clock detector runs at 8 GHz or a fraction of it, so it samples the far clock at one fixed phase. Clocked by this end's 2 GHz clock it sees A sin(theta), which passes 30 mV only for 36 % of phase relations.
     - serious
     - Not fixed. The detector should sample on four quadrature phases and accept any one over the threshold, or use an envelope detector, with its own offset trimmed first (S5).
     - ``detector.false_detects`` and ``detector.missed_phases`` at every corner.
   * - T4
     - The echo loop will balance mid-run decisions, where the line looks like 60 ohm, while the sweep picks the least worst-case echo, so the two codes differ. At ff the loop needs a code below 0.
     - serious
     - Confirmed in the lane: the sweep's pick sits at code 31 at ss_cold and ss_hot and at code 0 at ff_cold. The code range must be re-centred with margin, and the model must carry the line's input impedance against frequency.
     - The coded load was re-centred (base 430 ohm, bit 0 leg 4480 ohm, switches a sixth of their legs): the replica bench balances mid-run at code 12 at tt, 21 at ss_hot, 18 at ss_cold and 5 at ff_cold, with at least 10 % of the launch to either end of the range (see the failure note on the replica code range). The echo loop on the model now sets the code; the lane prints it as ``replica_code``.
   * - T5
     - A constant-gm tail moves the summing amplifier's output common mode by a factor of about 2 in gm/Id between ss_hot and ff_cold, out of 0.40 to 0.55 V.
     - minor
     - Not fixed. The block bench shows 400 mV at ss_hot and 505 mV at ff_cold, on the edge of the window. A common-mode loop is needed.
     - ``sum_amp`` bench, ``cm_out_mv``.
   * - T6
     - A constant-gm reference has a stable zero-current state, so the amplifier may not start after power-down at ss_cold.
     - minor
     - The reference has a 50 kohm start-up resistor from the lift node. Every lane deck powers up from zero, and at ss_cold this end's receiver came up and made no error.
     - The lane at ss_cold. A bench from the powered-down state with the logic's sequence waits for the logic.
   * - T7
     - The summing amplifier's own offset reaches the slicer input multiplied by 3.27, about 23 mV sigma for 25 fins, and 4 sigma exceeds the trim range.
     - minor
     - Not fixed. The offset bench must include the summing amplifier in its mismatch run.
     - ``bench_offset`` on the pending list.
   * - T8
     - Only the replica path has pass switches, so replica and pad edges skew, and each picosecond adds about 6.9 mV of worst-case echo.
     - minor
     - Partly fixed. A matching dummy switch in the driver's gate path removed the skew but slowed the driver's edge by 2.3 ps and was not kept. The replica's pad copy is now 15 fF a leg, so its output pole leads by about what its gate switch lags: the replica bench's skew is +0.7 ps at tt, +2.5 ps at ss_hot, -1.0 ps at ss_cold and -0.9 ps at ff_cold, against up to 4.2 ps before. The 3.5 ps spread from hot to cold remains open.
     - ``residual_echo_mv`` printed by the lane.
   * - T9
     - Three sweep runs per corner add to the lane's CPU time, and the silent window needs a lead-in of 16 bits.
     - minor
     - The first two sweep runs run side by side, one thread each, and the silent window starts after 1 ns (16 UI) of this end's own PRBS7. The lane's CPU time per bit is printed.
     - ``cpu_seconds_per_bit`` printed by the lane.

Review of the third revision
----------------------------

The third revision of the architecture added the logic's slots, clock detect on four phases, the modes, the model's method, the driver over corners and the cross-die pairing. One fresh reviewer read the specification and that revision and worked cases by hand and with a small frequency-domain model of the line, with no circuit simulation. The design carries each fix below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the far end held in reset its clock pad is open, the own clock reflects, and the detector's residual reaches 46 mV or more at one of four phases, over the threshold. The end goes ready alone and the far end then calibrates against live data.
     - serious
     - The clock lane is biased, terminated and muted from reset by reset values that do not depend on the sequencer. Before accepting a clock, the end in role A mutes its own clock for 48 word cycles and the far clock must persist.
     - Logic bench cases ``held_in_reset`` and ``restart_while_ready``, and ``own_clock_echo``.
   * - U2
     - A clock-detect time-out ends a sequence that nothing restarts, so a far end reset 20 us late or in power-down for 100 us leaves the link down.
     - serious
     - Clock detect has no failure time-out and shows far-absent after 2,048 word cycles. The step time-outs run from the detect instant, and a lost clock in any later step returns to clock detect.
     - Logic bench cases ``late_reset_2us``, ``late_reset_20us``, ``far_power_down`` and ``far_clock_missing``.
   * - U3
     - The far pad's reflection returns about 2.4 UI after each own edge, and no lumped replica cancels it: about 16 mV at the worst phase at tt.
     - serious
     - The logic sets a delayed echo tap by sign-sign on the decision one round trip after each run's edge. On the model the tap is a one-UI pulse on the own data's transitions, centred on the reflection. No tap circuit is drawn yet, so the transistor lane runs without it.
     - The model bench prints ``echo_with_tap_mv``, ``echo_without_tap_mv`` and ``echo_far_pad_mv`` at every corner, and the lane prints ``residual_echo_mv``. The circuit stands on the pending list (``echo_tap_circuit``).
   * - U4
     - Rerunning the offset step on a mode change runs it against the far end's live data, so each trim random-walks.
     - serious
     - Trims are kept across mode changes among the running modes, and only leaving power-down retrains, through the slots and the quiet check.
     - Logic bench case ``mode_changes``.
   * - U5
     - Zeroing the detector with its own inputs shorted leaves the summing copy's offset in the threshold, so a 2 sigma offset lets the own clock through.
     - serious
     - The zero step shorts the summing copy's inputs, and 13 steps of threshold are added to the zero found. A zero too high to take the whole threshold raises the detector flag.
     - Logic bench case ``detector_offset`` (25 mV on end A's summing copy and detector). The detector bench over eight mismatch seeds at ss_hot (``make detector-seeds``) finds every zero between codes -7 and +3 with no flag and no false detect.
   * - U6
     - Both means of the driver fix track a kit resistor with a 15 % spread, so the 45 to 55 ohm band cannot hold, and the launch moves by -7 % to +8 %.
     - minor
     - Each leg is to hold 50 ohm within 15 %, with return loss as the judge. The replica's code range now covers the launch's move with at least 10 % to either end at every corner.
     - The driver and replica benches at every corner. The return-loss bench ``rloss`` at every corner: -12.8 dB at tt, -10.1 dB at ss_hot, -15.4 dB at ff_cold, and -4.3 dB at ss_cold with the driver's starved leg.

Review of the fourth revision
-----------------------------

Building the logic and the model changed the architecture in eight places: the delayed echo tap acts on the own data's transitions, centred on the far pad's reflection; the tap loop probes the two bits after each run's edge and steps on the one that responds; the replica code loop balances bits 5 to 12 of each run; role B takes the end of role A's clock-mute window as the start of the slots and restarts after 800 word cycles without one; the detector threshold is 13 trim steps; a timed-out step flags its end, which then waits muted; mode changes among the running modes never retrain; and the transistor lane takes the codes that the logic found on a mismatch-free model of its corner. One fresh reviewer read the specification and this revision alone and worked cases by hand and with a small numpy model of the line, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - Taking the round trip as 2.4 UI, a tap starting 2.1 UI after the edge sits 0.2 UI late, so at some phases it lands on bit 3 and leaves 6 to 9 mV of the reflection on bit 2.
     - serious as reported
     - No change. The fit measures the round trip between the pads' half crossings at 41 grid points (2.56 UI) at tt, so the tap's pulse spans 2.06 to 3.06 UI and is centred on the reflection. A scan of the tap's start on the model at tt gave the least echo at 33 to 38 grid points, against 33 as built.
     - ``echo_with_tap_mv`` of the model bench at every corner (15.5 to 21.1 mV, against 17.9 to 26.4 mV without the tap).
   * - V2
     - A signed five-bit tap at 1 mV a code reaches only 15 or 16 mV, while the reflection reaches 16 to 18 mV. A tap at its rail never reverses, times out, and flags an end whose residual is within budget.
     - serious
     - Not fixed. On the model the tap codes found are -5 to -9 at every corner, away from the rails. The tap circuit, when drawn, is to be sized for about 25 mV (1.5 mV a code), and a tap at its rail should flag only when its bit still shows the reflection.
     - ``echo_tap_circuit`` on the pending list.
   * - V3
     - A far end whose legs sit at 50 ohm plus or minus 15 % reflects about 15 mV of every transition at once, which the mid-run replica code absorbs only in the settled level and a tap on transitions cannot reach.
     - serious
     - Not fixed. The model's far end is the bench's matched source, so it does not show this. The driver's output impedance over corners is open (``driver_corners``), and the return-loss bench ``rloss`` now shows it at ss_cold (-4.3 dB).
     - ``bench_rloss`` and ``driver_corners`` on the pending list.
   * - V4
     - With four detector phases 90 degrees apart the nearest can be 45 degrees from the far clock's peak, so a 72 mV clock less the own clock's residual can sample at 40 mV, under a 56 mV threshold.
     - serious
     - Not changed. On the model the far clock reaches 68 to 80 mV at the chosen phase and the own clock's residual at most 21 mV, and bring-up passed at 8 seeds and 6 far phases at tt. The detector bench shows the margin at the worst phase: 3, 10, 4 and 0 far phases of 16 missed at tt, ss_hot, ss_cold and ff_cold (W1).
     - ``detector.missed_phases`` at every corner; the model bench's bring-up at every corner.
   * - V5
     - If role A mutes its clock before role B has first detected it, role B sees no loss and restarts after 800 cycles, and the same race can repeat with nothing flagged.
     - serious as reported
     - Role A holds the far clock for 320 word cycles before it mutes, longer than role B's four-phase scan (about 150 cycles), and the slots end with a 64-cycle guard after slot B as well. Repeated restarts are now counted: every return to bias settle or clock detect after a clock was accepted and before ready counts, and the fourth raises flag 7 (repeated restarts), which keeps the end from ready until it is cleared or restarted.
     - Logic bench cases ``bring_up``, ``late_reset_2us``, ``late_reset_20us``, ``restart_while_ready`` and ``far_power_down``, and ``same_roles_a`` and ``same_roles_b`` (both ends in one role, where the confirms never meet: both flag within 20 us).
   * - V6
     - The transistor lane runs without the tap code, and a tap code depends on the far phase, so the lane sees the whole reflection again.
     - serious
     - Not fixed. No tap circuit is drawn, so the transistor lane's residual echo carries the reflection and its row is pending. The replica code and trims, which the lane does take, balance mid-run and do not depend on the phase.
     - ``lane.residual_echo_mv``; ``echo_tap_circuit`` on the pending list.
   * - V7
     - An end switched to full duplex while the far end is in its slot sends into the far end's loops.
     - minor
     - No change. Modes take effect only at ready, which an end reaches after both slots, and a far end that restarts stops its clock, which returns this end to clock detect.
     - Logic bench case ``mode_changes``.

Review of the fifth revision
----------------------------

The fifth revision counts restarts between an accepted clock and ready, puts the clock lane's input short and the detector's phase select into transistors, adds the delayed echo tap as a circuit in the transistor lane, and adds the `swing`, `rloss`, `offset` and `detector` benches. One fresh reviewer read the specification and a description of this revision alone, with its measured figures, and worked cases by hand and with small numpy scripts, with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - W1
     - The own clock's residual adds to the far clock at the detector. With four phases the worst far sample is 73 x 0.71 - 21 = 30.6 mV at tt against a 45.5 mV threshold, and 38.2 - 25 = 13.2 mV at ss_hot against 55 mV, where the far clock's whole peak (54 mV) lies under the threshold. Role A's muted confirm then sees the far clock alone and fails at every phase at ss_hot, so a retried confirm ends in flag 7. No threshold separates the far clock at its worst phase from the own residual alone.
     - serious
     - Not fixed in this revision. The fix to carry forward is to listen only with the own clock muted (role B muted until it hears role A, role A listening in its mute windows), which takes the own residual out of every detection, with the threshold near half the worst-phase far clock; eight phases alone would give 49.9 mV at ss_hot. The transistor detector bench shows the misses (3 of 16 far phases at tt, 10 at ss_hot, 4 at ss_cold) and stands on the pending list.
     - ``detector.missed_phases`` and ``detector.false_detects`` at every corner; the model bench's bring-up at ss_hot.
   * - W2
     - The round trip (2.4 to 2.7 UI) is not a whole number of bits, so the tap loop's decision one round trip after an edge is bit 3 for some far phases and bit 2 for others; on the wrong bit the code has no gradient and drifts to a rail, where it injects 25 to 33 mV.
     - serious as reported
     - No change. The tap loop already probes both candidate bits with the tap at its two ends and loops on the one that responds, and a code at a rail times out with the tap flag. The lane's codes were -2 to -4 at every corner.
     - Logic bench ``bring_up`` and the latency cases; the lane's ``tap_code`` at every corner.
   * - W3
     - A loss of the far clock late in slot B returns to clock detect and reruns both slots, so ready comes at about 10,900 word cycles (10.9 us) with the restart count at 1, and three such losses stay unflagged at 21,000 cycles.
     - serious as reported
     - Open. The specification's 10 us holds for both ends reset together, which the sequencer bounds at 5,795 cycles; a loss of clock during calibration is a fault of the link, which the count flags at the fourth return. A bring-up deadline flag is the fix to consider.
     - Logic bench ``same_roles_a`` and ``same_roles_b``; ``model.calibration_us`` at every corner.
   * - W4
     - At ss_cold the driver's 413 ohm leg gives about -3.8 dB of return loss and cuts the far swing, and the single far-end error at ss_hot cannot come from the ss_cold starvation.
     - serious
     - The return-loss and swing rows at ss_cold are pending with their figures (-4.34 dB, 191.9 mVppd). The far-end error at ss_hot (1 in 289 bits) is recorded with the PRBS row; its cause is not yet analysed.
     - ``rloss`` and ``swing`` at every corner; ``lane.bit_errors``.
   * - W5
     - The residual echo is 22.9 mV at ff_cold, and at tt the margin (0.8 mV) is smaller than one tap step (1.57 mV).
     - minor
     - The row is pending at ff_cold, with the tap's timing over corners as the recorded cause (the tap follows the transmit clock, the reflection the data path). A finer step or a loop that ends on the better code of its dither are the fixes to consider.
     - ``lane.residual_echo_mv`` at every corner.
   * - W6
     - With the far pad open the own residual reaches 55 mV at tt and 122 mV at ff_cold, above the threshold, so a clock is accepted, far-absent never shows, and the end raises flag 7 instead.
     - minor
     - Open, with W1; listening with the own clock muted removes it.
     - ``detector.false_detects`` with the far pad open.
   * - W7
     - Clearing flag 7 does not clear the restart count, so the next return raises it again at once.
     - minor
     - No change. The flag stands for repeated restarts since the last ready; it is cleared for good by a restart or by reaching ready.
     - Logic bench ``same_roles_a`` and ``same_roles_b``.
   * - W8
     - The offset bench draws no mismatch on the echo tap, whose near-threshold current units move the summing outputs' DC when the tap code moves after the offset loop.
     - minor
     - Open. The offset bench runs with the tap off; its mismatch is for a later revision of the bench.
     - ``offset.residual_mv``.

Review of the sixth revision
----------------------------

The sixth revision makes clock detect listen only with the own clock muted: role B stays muted and scans, role A calls with its clock between listen windows, role B replies, role A sends a marker, and a loss-of-clock monitor runs with the own clock on after the own slot. One fresh reviewer read the specification and a description of the revision alone, with the detector bench's figures, and worked the timing by hand and with small Python scripts, with no circuit simulation. Findings X1 to X3 were fixed in the logic at once; the logic bench cases named below fail on the sequencer before the fix and pass after it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - X1
     - The monitor compares with the own clock running. At ss_hot its margin at the reset clock code is -2.1 mV, 5.6 mV at code 20, and the mismatch seeds take about 6 mV off it, so the worst seed may miss far phases at the code the monitor uses. When only one phase passes, one loss of 14 cycles moves the monitor off it and can drop ready.
     - serious
     - Partly fixed. A phase whose last window passed is tried once more before the monitor moves on, so a short loss no longer drops ready. The threshold balance needs the median clock code on transistors at ss_hot, which was not measured; the monitor's margin stays on the pending list.
     - Logic bench case ``monitor_short_loss``; the detector bench's ``monitor_missed_phases`` and ``monitor_margin_mv`` at every corner.
   * - X2
     - Role A's marker check falsely hears a far clock and A returns to clock detect, whose first call follows 96 cycles of silence, which a waiting role B takes as the marker. B starts its slots while A loops and raises the repeated-restarts flag within about 3,500 cycles.
     - serious
     - Fixed. Role A keeps its clock muted for 2,400 cycles after any restart, so a waiting role B sees a lost clock, and role B accepts a marker only for an absence of 80 to 112 cycles.
     - Logic bench cases ``marker_false_clock`` and ``marker_long_absence``.
   * - X3
     - A far end that restarts during calibration is not noticed until the end of the own slot, and a role B that restarts in slot A takes role A's steady clock for a call and waits 1,400 cycles for a marker that never comes: over 10 us in all.
     - serious
     - Fixed in part. The guard after slot A grows to 100 cycles, and in it role A and then role B mute and listen for one window at the found phase; a failed window returns to clock detect. Recovery after a restart during the slots takes at most 11,201 cycles. A step that the restart starves of the far clock still times out with its sticky flag, so that end waits for a restart by register.
     - Logic bench cases ``restart_a_in_slot`` and ``restart_b_in_slot``; the pending row ``restart_during_slots``.
   * - X4
     - The muted leak margin (5.9 mV at ss_hot, 6.8 mV at ff_cold) is not run over the mismatch seeds, and the seeds move margins by about 6 mV. A low-threshold seed with the far pad open would hear its own leak, never show far-absent and end in the repeated-restarts flag.
     - minor
     - Open. ``make detector-seeds`` ran 8 seeds at ss_hot only, on the design before this revision's sequencer fixes; the leak margin over seeds at ff_cold is not run.
     - The detector bench's ``echo_margin_mv``; the pending row ``clock_lane_mute_leak``.
   * - X5
     - Two ends set to one role show far-absent for ever, or end in the repeated-restarts flag, and neither names the cause.
     - minor
     - No change to the logic. The far-absent status is documented as "no far clock: absent, in reset, powered down or set to the same role".
     - Logic bench cases ``same_roles_a``, ``same_roles_a_apart`` and ``same_roles_b``.

Review of the sixth revision as built
-------------------------------------

The sixth revision was built and run in CI with every part of the specification in place. Four binding rows were unmet (``offset_residual``, ``offset_seeds``, ``prbs_corners`` and ``model_agreement``), and CI took 86 minutes at landing and 119 minutes in a later run, against its hard limit of 120. Three fresh reviewers read the sixth revision as built, side by side, with the CI log of the landed release. Each took one part, the analog data path, the logic with the model and the flow, or the honesty of the printed figures. One ran a single ``clock_buffer`` amplitude sweep at tt and one a Verilator build of ``tb_agree`` with seven short runs. The architecture's seventh revision carries the fix for each finding, and the fourth column gives that fix with its status in the design as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Y1
     - Up to 31 trim units of 0.4 fF (12.4 fF in all) switch onto one integrating node whose own load is about 1.5 fF, so at a large code the decision reaches the output latch after the 62.5 ps high phase at the slow corners and the latch keeps the previous decision. In the CI run of the landed release at tt, slicer b of seed 3 decided zero at every code from 0 to -31, with thresholds of +32.0 mV rising and -136.6 mV falling at code -31, and slicer a of the same seed already shows a 6.2 mV band at code -9.
     - serious
     - The trim's total capacitance on the two nodes is not to depend on the code, and the decision is to reach the latch within 45 ps with 1 mV at the input at every corner (Z1 sets the code at which this is judged). Open. The residual stands on the pending list as ``aucbidi:spec:offset_residual`` and ``aucbidi:spec:offset_seeds``, and the slicer bench's missing figures at the slow corners as ``slicer_bench_slow_corners``.
     - ``residual_mv`` and ``seeds`` of bench ``offset`` at every corner. The offset bench's hysteresis figure (rising against falling threshold, 1 mV at most at every code of seed 0 and at every seed's final code) is not built yet.
   * - Y2
     - A switched-off unit floats behind its switch's junction and 0.15 fF of wire, so the small bits lose about half their step while the largest keeps most of it. The carries then move the threshold by 7 to 10 mV against a 3.2 mV step, and the sign-sign loop dithers across a carry wider than the offset limit.
     - serious
     - An off unit is to be tied to a fixed potential. Open. The uneven carries are recorded in the pending row ``aucbidi:spec:offset_residual``.
     - A slicer bench that prints every step from code -31 to +31 at every corner, each within 0.5 to 1.5 of the nominal step, is not built yet. The slicer deck prints only ``trim_step_mv`` (code 0 to +1) and the full-code ranges (``trim_range_mv``).
   * - Y3
     - Only 0.303 of the pad signal reaches the summing pair, whose output common mode is held at 0.40 V for the slicer's NMOS pair, which leaves 0.265 V across the loads. The pair's gm/Id falls from 12.2 at tt to 9.3 at ss_hot, close to the ratio of the two absolute temperatures, and the gain falls to 0.75.
     - minor
     - The summing amplifier and the slicer are to be designed together, with the amplifier's output level chosen for a gain of 0.9 to 1.1 and the slicer's input pair working at that level. Open. The pending rows ``sum_amp_corners`` and ``crossed_sum_amp`` hold the gain at the corners and at the crossings.
     - ``gain`` of bench ``sum_amp`` at every corner, and at the crossings through ``make crossed``.
   * - Y4
     - ``clock_buffer`` is AC-coupled inverters behind a 6 fF and 10 kohm high-pass, and at tt its delay grows from 7.4 ps at 150 mVppd to 10.8 ps at 110 mVppd and 14.2 ps at 80 mVppd. The model's buffer delay is fitted at 150 mVppd while the lane's clock reaches the buffer at about 110 to 130 mVppd, so the slicers sample 0.06 to 0.13 UI after the eye centre.
     - serious
     - The buffer keeps its inverters, but its delay is to move by less than 1 ps for an input from 60 to 200 mVppd at 8 GHz through the summing copy's output impedance. Open. The late sampling stands in the pending rows ``copy_tracking`` and ``aucbidi:spec:model_agreement``.
     - ``sampling_offset_ui`` of bench ``lane`` at every corner (-0.125 UI at tt in the clean-clone run of commit 9a6e373). The ``clock_buffer`` deck prints ``delay_ps`` at 150 mVppd and ``delay_small_ps`` at 80 mVppd, and its sweep over amplitude at every corner is not built yet.
   * - Y5
     - The final mux's select passes a copy of ``clock_buffer`` that is fed from the rail-to-rail clock through an attenuator, so copy and buffer differ (9.8 against 13.6 ps at ss_cold, 5.3 against 2.2 ps at ff_cold). The far end's receiver then samples about 20 ps after its eye centre at ss_cold, where the lane makes 2 errors.
     - serious
     - The launch copy is to be the receive path from the summing copy's output on, driven at the received amplitude and source impedance, so that copy and buffer agree within 1 ps. The far end's bench receiver is to sample where its own clock path puts it, never at a typed-in delay. Open. The pending rows ``copy_tracking`` and ``aucbidi:spec:prbs_corners`` hold it.
     - ``bit_errors`` of bench ``lane`` at every corner, and ``copy_delay_ps`` of bench ``tx_mux2`` against ``delay_ps`` of bench ``clock_buffer``. A printed sampling offset of the far end's receiver is not built yet.
   * - Y6
     - The model propagates no clock. It samples at the far pulse's centre plus the buffer delay less the copy delay, and ``tb_agree`` samples at the eye centre, while the transistor lane samples at its real clock crossings, so no fitted step can close the gap, and with stale tt parameters its share of the 24.6 % at tt was not shown.
     - serious
     - The model's sampling instant is to be fitted from a transistor bench of the clock path at the lane's load, with the own clock running, at each of 16 far phases, and interpolated between grid points. Open. The pending row ``aucbidi:spec:model_agreement`` holds it.
     - ``model_eye_error_pct`` of bench ``lane`` at every corner. The clock path bench is not built yet.
   * - Y7
     - The fault ``layout_derate_per_mille`` fails ``flow_derate``, so CI runs the flow twice, for 40 minutes each on eight threads. The flow bench's time-out of 180 minutes lay beyond CI's hard limit of 120 minutes.
     - serious
     - The flow is to be made short (Y8), and each fault is to aim at the shortest run whose row it moves. Open in part. The fault still reruns the whole flow, and the flow bench's time-out is now 60 minutes. CI's time stands on the pending list as ``ci_time``.
     - The faults check of a clean-clone CI run, and the wall time that ``.ci/run`` prints. In the clean-clone run of commit 260945f the fault's flow run measured a 0.5 % derate and took 24.1 minutes and 104.6 CPU minutes.
   * - Y8
     - The logic maps to 29,277 cells, of which the eight calibration units take 48 % (five 16-bit population counts and 32 variable subtractors each), the receive FIFO 19 % and the PRBS counters 15 % (60 counter bits a lane). At 46 % utilisation detailed routing takes 56 minutes and leaves 7,678 violations after its first pass.
     - serious
     - At most 15,000 cells by design (one shared bit counter, saturating 16-bit error counters, shared counting and index arithmetic), utilisation near 30 %, and a flow within 15 minutes and 60 CPU minutes. Fixed in part. The logic now maps to 13,781 cells with one shared PRBS bit counter, 16-bit saturating error counters, a three-entry receive FIFO, shared calibration counting, one reversal count a slicer and calibration runs launched late by each bit-lane's round trip, at 30 % core utilisation. The flow still takes about 26 minutes and 105 CPU minutes on eight threads in CI, most of it in detailed routing, whose first two passes cost about 30 CPU minutes each (pending row ``ci_time``). ``doc/flow.md`` gives the current figures.
     - ``cells``, ``wall_minutes`` and ``cpu_minutes`` of bench ``flow``, and CI's time.
   * - Y9
     - ``check_calibrated`` compares each bit-lane's latency only with that of bit-lane 0, and the injected offset is never checked against the expected latency. With the mid-run window at bits 5 to 12, a latency found 4 bits early or 3 bits late still passes.
     - minor
     - Each ``latency_NN`` case is to require the found latency within one bit of the base latency plus its offset. Open. No pending row names it yet.
     - Logic bench cases ``latency_0`` to ``latency_31``, with a copy of the logic whose latency is planted two bits off to show the failure. The check against the expected latency and the planted copy are not built yet.
   * - Y10
     - Each missed four-phase scan costs about 444 word cycles, and the 10 us margin allows two of them. At ss_hot ready comes 440 cycles later than at tt, and the cause has not been found.
     - minor
     - The delay at ss_hot is to be explained, and a logic case is to drop one detector scan and check the 10 us. Open. No pending row names it yet.
     - ``calibration_us`` of bench ``model`` at every corner (7.98 us at tt and 8.42 us at ss_hot in the clean-clone run of commit 58aa84a). The logic case with a dropped scan is not built yet.
   * - Y11
     - The run cache kept fit runs and Verilator builds under ``build/run_cache``, keyed by the deck's text but not by the simulator or the compiled model. The lane and model benches of a corner took each other's runs, a unit test seeded the cache before ``signoff run`` started, and a rebuilt simulator or model would have been served the old runs.
     - serious
     - The cache is removed and each bench fits and builds in its own run folder, with the fit made cheap instead. Fixed. ``aucbidi/run_cache.py`` and its test are removed, and the lane and model benches each fit and build in their own run folder (commit ccd6058).
     - A search of the sources finds no run cache. ``cpu_minutes`` of benches ``lane`` and ``model`` give the cost of their own fits, and CI's time stands in ``ci_time``.
   * - Y12
     - ``signoff sim --at rscale=...`` refuses a deck that never names the parameter, and six block decks (driver, deser4, clock_buffer, slicer, rloss and echo_tap) each leave ``rscale``, ``cscale`` or both unnamed, while the driver deck's own 5 kohm and 5 fF summing load is unscaled. The tool is right, so the row is not a tool row.
     - serious
     - The decks are to scale their own resistors and capacitors with the corner's parameters and run at the three crossings that set the passives, and the row is to state their figures. Open. The pending row ``crossed_passives`` still names it as a tool fault.
     - ``make crossed`` with every block at every crossing. In its present table the driver, deser4, clock_buffer, slicer and rloss benches have no run at the crossings that set the passives, and echo_tap was not run.
   * - Y13
     - Row R2 said that the lane prints ``replica_load_error_max_pct``, and row R4 that it prints ``driver_headroom_mv``. Neither name is printed by any bench, and the block benches print the figures as ``load_error_max_pct`` and ``headroom_mv``.
     - minor
     - Each row is to name the bench that prints its figure. Fixed for R2 and R4, which now name ``load_error_max_pct`` of bench ``replica`` and ``headroom_mv`` of bench ``driver``.
     - The names in R2 and R4 were searched for in the benches and are printed by the ``replica`` and ``driver`` decks. A test that checks every name in this table against the benches' output is not built yet.
   * - Y14
     - ``tests/cases/model/tt_params.txt``, the parameter set of the logic bench, was last fitted before the driver's steered current.
     - minor
     - The file is to be fitted again on the release, with the commit named in its header. Open. The header names no commit yet, and no pending row names it.
     - The file's header and ``failures`` of bench ``logic``. The refit has not been made.
   * - Y15
     - signoff runs up to eight tool runs at once and counts a command bench as one core, but the offset, lane and detector benches started pools sized by the machine's cores. In the CI run of the landed release the load reached 24 on 8 cores, with 23 ngspice processes at about a third of a core each, so every bench's wall time stretched and the lane's CPU time per bit changed from run to run.
     - minor
     - CI is budgeted in CPU minutes, 240 for 30 minutes on 8 cores with the faults included, each bench's CPU minutes at each corner are stated from the kernel's count, and no bench starts more than four runs at once. Fixed in part. The benches lane, model, offset, detector and flow print their own ``cpu_minutes`` from the kernel's count, ``.ci/run`` prints its wall time and the CPU time of every process it ran, and no bench starts more than four runs at once. The whole run still takes more than 240 CPU minutes (pending row ``ci_time``).
     - ``cpu_minutes`` of benches ``lane``, ``model``, ``offset``, ``detector`` and ``flow``, and the CPU time that ``.ci/run`` prints. The README's table of CPU minutes by bench and corner, from the clean-clone CI run of commit 260945f (72.9 minutes, 509 CPU minutes).
   * - Y16
     - The muted driver leaves -40.7 mV across the pad at tt (-18.4 to -51.0 mV over the corners). The offset loop runs with the data muted, so on silicon it would trim that level away and carry it as offset once data flows, and neither the offset bench, which leaves the level out, nor the model, which takes a muted driver as silent, shows it.
     - serious
     - The mute is to leave the pad balanced within 1 mV at every corner. Fixed: the muted pre-driver steers its tail into a balanced pair, and the model launches the fitted muted level.
     - ``mute_shift_mv`` of bench ``model`` (row ``mute_shift``, at most 1 mV) at every corner, from the fit's run with both ends muted through the line.
   * - Y17
     - The datasheet's run of the model without the PDK builds with ``--Mdir build/model``, which Verilator cannot create while ``build/`` is absent, so the first command stops with "Can't write file". With ``build/`` made first the build took 40 s, and the run printed ``calibration_us = 7.975`` and no errors on the committed parameters.
     - minor
     - A make target for the model without the kit, run in the tests from a clean tree. Open. No pending row names it yet.
     - That make target in CI, not built yet.

Review of the seventh revision
------------------------------

The seventh revision changes the slicer's trim, the timing of the forwarded clock, the model's sampling instant, the size of the logic and the cost of CI. One fresh reviewer read the specification and the seventh revision alone and worked the cases by hand and with small Python scripts, with no circuit simulation. The revision now carries each fix below, and the fourth column gives its status in the design as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Z1
     - The trim range must cover the summing pair's offset times its gain as well as the slicer's own. With 16 fins in both pairs and a pair gain of 2 the sigma is 19.8 mV and 4.5 sigma is 89 mV, which takes a capacitance change of 0.7 to 0.9 of the node's own, so a constant total trim load leaves each integrating node at 1.55 to 1.8 times its own capacitance at every code, as slow as the sixth revision's largest code.
     - serious
     - Both pairs are to be sized for offset first (the summing pair with about the square of its gain times the slicer pair's fins), a constant total trim load is to be used only once the range is small, and the 45 ps decision is budgeted at the slowest code with its full trim load at ss_cold and ss_hot. Open. The pending rows ``aucbidi:spec:offset_residual`` and ``slicer_bench_slow_corners`` hold the slicer's trim and its late decision.
     - ``residual_mv`` of bench ``offset`` at every corner. The slicer deck prints ``clk_to_q_ps`` and ``clk_to_q_worst_ps`` for 10 mV decisions at code 0 only, and its decision time at codes -31, 0 and +31 at every corner is not built yet.
   * - Z2
     - The far pad reflects about 0.19 of the own clock at 8 GHz, which comes back as about 13 % of the received far clock and moves the received crossings by up to 2.6 ps (0.042 UI) with the relative phase of the two clocks. With 1 ps each for amplitude and copy the error reaches 5.6 ps against the 3.1 ps of a ±0.05 UI budget, and the lane checks only one far phase.
     - serious
     - The sampling budget is ±0.1 UI at every far phase, shared as 1 ps for amplitude, 1 ps for the copy, 2.6 ps for the reflection and 1.6 ps for the rest, and a bench of the clock path gives the worst offset over the 16 far phases. A cancellation may take the reflection lower, but neither the replica nor a tap on the clock's own phase reaches its quadrature part. Open. The pending row ``copy_tracking`` holds the sampling offsets, and ``clock_lane_controls`` the clock lane's codes in the transistor lane, which set its own clock's residual.
     - ``sampling_offset_ui`` of bench ``lane`` at every corner, at one far phase. The clock path bench over 16 far phases is not built yet.
   * - Z3
     - Die A's slicers sample off centre by die A's receive-path delay less die B's, which cancels only with both dies at one corner. With delays at ss_hot and ff_cold of about 1.27 and 0.80 of tt the offset is about 0.47 of the tt delay, 3.5 ps for the sixth revision's 7.4 ps buffer and 7.5 ps (0.12 UI) for a slower path that limits at 60 mVppd.
     - serious
     - A limit of ±0.15 UI between dies, the same-corner allowances included, which caps the receive path at 10 ps at tt with a spread of 5 ps at most from ss_hot to ff_cold. The pairing runs outside CI as a make target with its results recorded, and the lane simulates the far end's path at the opposite corner in its own run. Open. The pending row ``cross_die`` holds it, with an 11.9 ps spread of ``clock_buffer``.
     - ``make cross`` on each release, outside CI. Its recorded lane runs gave 25 errors with this end at ss_hot and the far end's delays from ff_cold.
   * - Z4
     - signoff counts the flow as one core, and its fault runs it twice. With the lanes (28 CPU minutes), two fits a corner (40), the model-row fault (20) and the offset bench's 80 seed runs, the whole run is near or over 240 CPU minutes before the flow is counted.
     - minor
     - The flow is budgeted in wall time and CPU time both (15 minutes and 60 CPU minutes), and this revision's CI target is 45 minutes with 30 as the aim, the rest stated in the pending row ``ci_time``. Open. The flow takes 24 to 30 minutes and 97 to 111 CPU minutes on eight threads (``doc/flow.md``), and the clean-clone CI run of commit 260945f took 72.9 minutes and 509 CPU minutes, which ``ci_time`` holds with the breakdown of ``doc/failures/ci-time.rst``.
     - The wall and CPU time that ``.ci/run`` prints in a clean-clone run, and ``wall_minutes`` and ``cpu_minutes`` of bench ``flow``, and the README's CPU table.

Findings from bench runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - B1
     - At the datasheet's transmit clocks the mux tree sent each byte ``d0`` first; logic and model send ``d7`` first.
     - serious
     - Fixed: the first rank is rewired so ``d7`` leaves first.
     - ``bit_errors`` of bench ``lane``, its data pins from ``tx_gearbox``.
