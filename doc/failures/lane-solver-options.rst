Lane solver options
===================

What failed
-----------

To bring the transistor lane towards the architecture's one CPU second per
simulated bit (it takes about 2.8), the silent-run deck of the clean-clone CI
of commit c773607 at tt was cut to 4.5 ns (3 ns settle and 24 UI) and run with
one option changed at a time. The runs shared the machine with a whole
`signoff run`, at nice 5, so CPU times carry a few per cent of noise.

.. list-table::
   :header-rows: 1

   * - Deck options
     - Time points
     - CPU (s)
     - Summing output against the deck as built, 3 to 4.45 ns
   * - Gear, 2 ps step limit, reltol 1e-3, KLU (as built)
     - 2738
     - 148.1
     -
   * - Step limit 4 ps
     - 2072
     - 139.2
     - 0.44 mV at most, slicer clock edges 0.21 ps
   * - Trapezoidal integration
     - 2723
     - 142.3
     - 0.51 mV at most, slicer clock edges 0.32 ps
   * - reltol 2e-3
     - not read
     - 163.2
     - not compared

On the same deck cut to 2 ns, ngspice's own account (`rusage all`) gave 183.8 s
of analysis, 162.6 s of it loading the devices, and 4,705 Newton iterations
over 1,229 accepted time points (3.8 a point). abstol 1e-9 with vntol 1e-5 took
4,591 iterations and 171.8 s, and abstol 1e-10 took 4,683 and 172.1 s.

Cause
-----

The deck holds 1,123 BSIM-CMG devices: the two deserialisers 304, the 8:1 mux
tree 240, the echo tap 92, the slicers 90, the clock lane 318. Evaluating them
takes 88 % of the time, about 32 us a device an iteration, and the step limit
is not what sets the number of time points where the devices switch: a step
limit twice as large removed a quarter of the points, nearly all of them cheap
ones between edges, and 6 % of the time. Looser tolerances hardly change the
Newton iterations, which the node voltages decide.

Fix
---

None kept: the lane decks keep gear integration, the 2 ps step limit and
reltol 1e-3 (see also `lane-time-step.rst`). At this device count one CPU
second a bit would need about a third of the device evaluations. The timing
run that gives the own launch was cut from 48 to 24 UI after its settle
instead: on the waveforms of the same CI run, cut at 4.5 ns, its launch lies
within 0.2 ps of the 6 ns run at every locked corner (tt 336.085 against
336.099 ps, ss_hot 353.259 against 353.222, ss_cold 348.600 against 348.402,
ff_cold 324.334 against 324.326), for about a quarter of its CPU time.
