Flow run time
=============

What failed
-----------

Bench `flow` on 16,014 cells at 30 % core utilisation took 33.3 minutes of wall time and 106.9 CPU minutes on four threads, against an aim of 15 minutes and 60 CPU minutes. In the clean-clone CI run of commit c004da9 it took 32.6 minutes and 119.7 CPU minutes on eight threads while seven ngspice runs shared the machine. Detailed routing took 1,052 s and 94.9 CPU minutes of that run. Its first pass left 4,056 violations in 33.3 CPU minutes, and four more passes brought the count to 307, 124, 1 and 0.

Cause
-----

Every stage outside detailed routing took 23.8 CPU minutes in the CI run. Timing-driven global placement (`3_3_place_gp`, 240 s and 6.9 CPU minutes) and the pin access of global routing (90 s and 6.3 CPU minutes) were the largest of them. Detailed routing computed the same pin access again (75 s and 6.2 CPU minutes) before its first pass.

The first routing pass costs about 34 CPU minutes whatever the thread count, and its violations decide the cost of the second pass (37 CPU minutes for 4,056 violations). The violations are concentrated on M2:

.. list-table:: Violations after the first pass, CI run
   :header-rows: 1

   * - Type
     - M2
     - M3
     - Others
   * - eolKeepOut
     - 1,587
     - 72
     - 31
   * - Recheck
     - 889
     - 490
     - 66
   * - Short
     - 291
     - 38
     - 10
   * - EOL
     - 263
     - 20
     - 6
   * - Metal Spacing
     - 76
     - 129
     - 72

Global routing put 29 % of the M2 capacity and 21 % of the M3 capacity to use, against 5 % of M4 and 1 % of M5, so the signal wires shared M2 and M3 with the access stub of every pin. The platform's FastRoute script derates every layer by the same 25 %, and it runs at the floorplan, so the capacities are stored in the database before placement. The router writes its DRC report when it stops. Trial 1, run with `-droute_end_iter 1`, went on into the second pass and was stopped there before it wrote one, so the conflicting cells and pins were not listed.

Trials
------

Each trial changed the flow's variables or the project's own hooks, never the flow itself. Trials 1, 2 and 4 ran on three threads, trial 3 on one and trial 5 on four, on a machine shared with other simulations (load average 9 to 13 on 8 cores), so wall times are long and CPU times are the figures to compare. Trials 1 to 4 started from stages of the CI run above (commit c004da9, 16,014 cells).

.. list-table::
   :header-rows: 1

   * - Trial
     - Setting
     - Result
   * - 1
     - First routing pass alone on the CI run's global route, with `-no_pin_access`
     - 4,056 violations as in CI, 34.2 CPU minutes, 14.9 minutes. The access points stored by global routing serve the router, so its own pin access (6.2 CPU minutes) can go.
   * - 2
     - `GPL_TIMING_DRIVEN = 0` and `PLACE_DENSITY = 0.35`, from synthesis
     - Global placement 55 s and 1.1 CPU minutes (was 240 s and 6.9). The worst setup slack before the post-CTS repair fell from -42 ps to -327 ps, the CTS stage took 190 s and 5.7 CPU minutes (was 44 s and 1.0), and its hold repair left -24 ps on `detector_samples.samples[1]`. The global route grew from 118,705 to 164,298 units of demand. Stopped in the global-route repair and not kept.
   * - 3
     - Final report without the IR drop analysis (`PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` empty) and without layout images (`flow/corner_report.tcl` ends the session), on the CI run's routed layout, one thread
     - 43 s and 0.7 CPU minutes (was 96 s and 2.0 CPU minutes on eight threads). Slack and derate lines identical to the CI run. Kept.
   * - 4
     - Global routing derates M2 by 70 % and M3 by 40 % (M4 to M7 by 25 %), set in `PRE_GLOBAL_ROUTE_TCL`, on the CI run's placement
     - M2 demand fell from 54,866 to 29,715 and M4 rose from 9,866 to 32,314, with the same total. Setup slack after the global-route repair 10.7 ps. First routing pass: 2,947 violations (M2 eolKeepOut 1,047, M2 Recheck 693, M3 Recheck 391) in 29.3 CPU minutes. Stopped in the second pass. Kept.
   * - 5
     - Trials 1, 3 and 4 together through `signoff sim` on four threads, commit 3ad2678 with the logic of commit b8f78cc (13,781 cells)
     - All flow rows met (setup 26.4 ps slow and 179.9 ps fast, hold 41.0 ps slow and 16.4 ps fast, derate 5 %, 0 violations) in 38.1 minutes and 103.5 CPU minutes at a load average of 5 to 13. Detailed routing 85.3 CPU minutes, its passes 29.1, 36.7, 11.1, 2.0, 0.1 and 4.9 CPU minutes with 2,646, 264, 100, 3, 3 and 0 violations after them. Global routing 8.5 CPU minutes, of which pin access took 173 s on four threads.

   * - 6
     - Signal and clock routing on M2 to M5 only (`set_routing_layers` before global routing, `MAX_ROUTING_LAYER = M5`), from the placement and clock tree of the clean-clone CI run of commit c773607, eight threads on a quiet machine
     - Global routing as before (setup repaired in 10 s). First routing pass: 2,499 violations (M2 eolKeepOut 1,065, M2 Recheck 507) in 32.4 CPU minutes, against 2,646 in 28.2 CPU minutes for the same pass with M2 to M7 on four threads beside it. Wire length and vias within 0.1 %, since M6 and M7 carried 1.5 % of the wire. Stopped in the second pass and not kept.
   * - 7
     - No port buffers (`DONT_BUFFER_PORTS = 1`, which leaves out the 229 input and 444 output buffers of placement), from synthesis, commit b55c585, eight threads on a quiet machine
     - First routing pass: 2,665 violations in 34.5 CPU minutes and 4.8 minutes. Stopped in the second pass and not kept; the timing without port buffers was not read.

Fix
---

The configuration keeps the clocks, the 5 % derate, both library corners, the repair margins and timing-driven placement. It adds what trials 1, 3 and 4 showed:

- Global routing sets its own layer capacities (`flow/global_route.tcl`), so the signal wires move from M2 to M4 and the first routing pass leaves 27 % fewer violations in 14 % less CPU time.
- Detailed routing reuses the access points of global routing (`DETAILED_ROUTE_ARGS` with `-no_pin_access`).
- The final report skips the IR drop analysis and the layout images.
- The bench runs the flow on four threads, because seven single-thread simulations share the eight cores with it in CI. On eight threads the run took 12 % more CPU time than on four and was barely faster (32.6 against 33.3 minutes).

Timing-driven placement stays. Trial 2, which also lowered the density, needed a long repair after the clock tree and still left a hold violation there. Placement without timing at density 0.45 was not tried.

The aim is still missed. Trial 5 took 38.1 minutes and 103.5 CPU minutes, and its detailed routing alone took 85.3 CPU minutes. The second routing pass cost 36.7 CPU minutes from 2,646 violations, as much as the CI run's second pass from 4,056, which suggests that the router reroutes every net in its first two passes whatever the violations. Fewer first-pass violations therefore shorten only the third and later passes. The first pass costs about 2.1 CPU minutes per thousand cells (34.2 on 16,014 cells, 29.1 on 13,781) and the second about 2.7, and by that scale the whole run fits into the aim only for a logic of about 8,000 cells. Trials 6 and 7 showed that neither fewer routing layers nor 673 fewer buffers make a pass cheaper. What remains to try is a lower M2 capacity still, a DRC report after the first pass to find the conflicting cells, and `DONT_USE_CELLS` for the cells whose pins conflict.
