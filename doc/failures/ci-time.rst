CI time and CPU
===============

What failed
-----------

CI must finish within 45 minutes on 8 cores for this revision (30 minutes is
the aim) and take at most 240 CPU minutes, faults included, so that it lands
within its 120-minute limit on a machine of 2 cores. The clean-clone runs
took:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (minutes)
     - CPU (minutes)
     - What changed before it
   * - `.ci/run` of c004da9
     - 81
     - 561
     - 16,014 cells of logic
   * - `.ci/run` of ef33360
     - 74.7
     - 503
     - logic at 13,781 cells, routing derates, one-session threshold fit, lane in two runs side by side
   * - `.ci/run` of c773607
     - 80.0
     - 548
     - docs only against ef33360; the difference is the machine's load
   * - `signoff run --release` of 1a2084a
     - 70.8
     - 477
     - no unit tests in it
   * - `.ci/run` of 260945f
     - 72.9
     - 509
     - unit tests beside `signoff run`, own-launch timing run of 24 UI
   * - `.ci/run` of 5f5d38c
     - 30.3
     - 218
     - limits list the flow's rows first, a mute run in every fit; every bench took 34 to 47 % of its CPU time of 260945f, the unchanged offset bench and flow too, so another machine
   * - `.ci/run` of 8659294
     - 35.7
     - 217
     - the flow on four threads in place of every core (22.9 minutes, 42.5 CPU minutes, then 12.7 minutes with the layout fault)
   * - `.ci/run` of a8146e7
     - 37.2
     - 226
     - the lane's data pins from the transmit gearbox on Icarus; the same benches otherwise, the flow 23.8 minutes and 44.0 CPU minutes, then 13.3 minutes with the layout fault

Cause
-----

The wall time is set by the flow. `signoff run` starts the runs in the order
of the specification's rows and gives each one of the cores. In the release
run the lanes took four cores for 33 to 35 minutes, the offset and model
benches took the other four one after the other, and the flow started only
when a model run ended, 20.3 minutes in. It then took 28.6 minutes, alone on
the machine for its last 13.5, and its run with the layout fault took 21.8
minutes more, alone for its last 13. The whole run is therefore about the
flow's start plus two flow runs, and neither the lanes nor the other benches
lie on its critical path.

The CPU time is set by what each bench must simulate. Release run of
1a2084a, CPU minutes at tt, ss_hot, ss_cold and ff_cold:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Sum
     - What sets it
   * - `flow`
     - 108.1, and 96.6 with the layout fault
     - 204.7
     - detailed routing, about 85 CPU minutes a run: its first two passes reroute every net, at about 2.1 and 2.7 CPU minutes per thousand cells, whatever the violations, the threads or the routing layers (`flow-route-time.rst`, trials 4 to 6)
   * - `lane`
     - 31.8, 30.0, 32.6, 33.2
     - 127.6
     - two transistor runs of 530 UI at about 2.8 CPU seconds a bit; 1,123 BSIM-CMG devices, whose evaluation takes 88 % of the time (`lane-solver-options.rst`, `lane-time-step.rst`); a fit of about 450 CPU seconds
   * - `model`
     - 8.4, 7.8, 7.7, 8.2, and 8.7, 8.4, 7.2, 7.1 with the replica-polarity fault
     - 63.5
     - the fit, about 450 CPU seconds a corner, done again in every bench's own folder as the architecture asks
   * - `offset`
     - 9.8, 12.5, 12.5, 9.7
     - 44.6
     - 20 mismatch seeds a corner, each trimmed by the loop on transistors
   * - `detector`
     - 6.5, 6.2, 6.3, 6.6
     - 25.7
     - six decks a corner of 30 to 85 CPU seconds
   * - `logic`
     - 3.7, and 4.3 with its fault
     - 8.1
     - the Verilator build

Even with the flow at its budget of 60 CPU minutes a run and the fit at 300
CPU seconds, the benches would take about 370 CPU minutes, 46 minutes on 8
cores if every core were busy throughout and over three hours on 2 cores.

Attempts
--------

1. Logic from 16,014 to 13,781 cells, global routing kept off M2 and M3,
   detailed routing on the access points of global routing, the final
   report without IR drop (`flow-route-time.rst`, trials 1 to 5): the flow
   from 119.7 to 103 to 111 CPU minutes.
2. Fit in one threshold session whose sweeps stop at each flip, a shorter tap
   run and far gap (`fit-threshold-run-in.rst` and the other `fit-*.rst`):
   from 570 to 700 CPU seconds a corner to 392 to 454.
3. Lane decks on KLU (`lane-time-step.rst`), the lane's silent and duplex spans
   in two runs side by side: the lane's wall time from about 46 to about 22
   minutes on a quiet machine, its CPU time unchanged.
4. In this release: larger step limits, trapezoidal integration and looser
   tolerances on the lane deck gave at most 6 % (`lane-solver-options.rst`);
   routing on M2 to M5 only, or without the 673 port buffers, made no routing
   pass cheaper (`flow-route-time.rst`, trials 6 and 7); kept were the own-launch timing run cut from 48 to 24 UI (about
   60 CPU seconds a corner) and the unit tests run beside `signoff run`
   (about 3 minutes of wall time).

Fix
---

None that met the budget on the machine of the earlier runs. The figures above point to what would: a logic
of about 8,000 cells, so that the flow keeps within 15 minutes and 60 CPU
minutes and its two runs lie within 30 minutes, offset and model benches
that end sooner, so that the flow starts sooner, and a transistor lane with
about a third of its device evaluations per bit. The pending row `ci_time`
holds the best figure. On the machine of the runs of 5f5d38c, 8659294 and a8146e7 the run meets 45 minutes and 240 CPU minutes but not the 30-minute aim, because the flow and its fault run follow each other on the critical path.
