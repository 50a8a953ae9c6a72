Detector misses the far clock between its phases
================================================

What failed
-----------

With its threshold at the zero plus 13 trim steps, the clock detector misses
the far clock at some of its phases at three of the four corners. The figures
below come from ``signoff sim signoff/aucbidi.toml detector --corner CORNER``
at each corner, run on the transistor schematics with estimated wire loads. A
far phase is one of sixteen in a UI, and it is missed when none of the four
detector phases samples the far clock above the static threshold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Static threshold at code 13 (mV)
     - 53.1
     - 54.8
     - 59.0
     - 50.5
   * - Far phases missed, of 16, at the best-fitting sampling instant
     - 3
     - 10
     - 1
     - 0
   * - Far phases missed, of 16, worst over the instants that fit
     - 3
     - 10
     - 4
     - 0

An earlier run of the same steps at tt, with the detector still clocked at 8
GHz and the previous summing amplifier, missed 2 of 16 far phases against a
threshold of 45.5 mV.

Cause
-----

Four sampling phases a quarter of a clock period apart leave the nearest one up
to 45 degrees from the far clock's peak, where it sees 0.71 of the amplitude.
The own clock's residual adds to the far clock as a second 8 GHz phasor. Its
phase is fixed against the detector's phases, because both come from this end's
clock, so at the worst far phase it subtracts from every sample.

.. list-table:: Slicer input of the detector, replica code 16
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Far clock's peak, own clock muted
     - 86.6
     - 65.0
     - 100.1
     - 111.4
   * - Worst far phase, best of four phases, own clock muted
     - 67.0
     - 47.9
     - 73.4
     - 76.5
   * - Worst far phase, best of four phases, own clock running
     - 49.9
     - 27.6
     - 56.5
     - 61.8
   * - Own residual's peak, far end matched and silent
     - 21.0
     - 25.5
     - 18.2
     - 12.1
   * - Own residual, largest of the four phases' samples, matched
     - 13.4
     - 22.4
     - 14.7
     - 9.7
   * - Own residual's peak, far pad open
     - 54.9
     - 31.3
     - 36.9
     - 83.1
   * - Own residual, largest of the four phases' samples, far pad open
     - 49.8
     - 27.2
     - 35.5
     - 82.3

.. list-table:: Own residual's peak against the clock lane's replica code, far end matched and silent (mV)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 4
     - 48.2
     - 43.8
     - 36.3
     - 35.5
   * - 8
     - 37.9
     - 37.3
     - 29.6
     - 22.3
   * - 12
     - 28.8
     - 30.8
     - 23.5
     - 10.9
   * - 16 (reset)
     - 23.5
     - 29.2
     - 20.6
     - 11.8
   * - 20
     - 15.4
     - 21.1
     - 13.4
     - 20.9
   * - 24
     - 12.2
     - 17.4
     - 9.4
     - 29.4
   * - 28
     - 14.0
     - 14.2
     - 5.8
     - 36.9

The far clock and the own residual were measured in separate runs as well as
together. With the own clock muted, the worst far phase's best sample is 0.69
to 0.77 of the far clock's peak, close to what four phases allow. With the own
clock running at the reset code 16, the worst far phase loses a further 15 to
20 mV. At ss_hot the far clock reaches only 65.0 mV at the slicer input, so
even with the own clock muted four phases stay under the 54.8 mV threshold at
the worst far phase.

The threshold itself sits higher than intended. Thirteen trim steps are 50.5 to
59.0 mV at the slicer input (3.9 to 4.5 mV a step), against the 40 to 45 mV
that the architecture centres between the own residual and the far clock.

With the far pad open the own residual reaches 83.1 mV at ff_cold, and one
detector phase counts it as a clock there. An end whose far pad is open is
rejected by the role confirm, which mutes the own clock, and not by the
threshold.

Over eight mismatch seeds at ss_hot (``DETECTOR_SEEDS=all``, 73 devices drawn
in the summing copy, its input short and the detector) the slicer input with
the inputs shorted moves from -18.5 to +26.2 mV and the zero from code -7 to
+3. The threshold then lies 48.6 to 61.2 mV above the shorted input, and every
seed misses 6 to 12 of the 16 far phases. The worst far margin is -33.7 mV.

The sampled figures take the slicer input at each phase's effective sampling
instant, the detector clock's crossing plus a delay fitted to every decision of
the echo and far runs (14 ps at tt, 18 ps at ss_hot). Delays up to 28 ps apart
(at ff_cold) fit the decisions equally well, which moves the worst far sample
by up to 7 mV (at ss_cold), so the judged counts take the worst over them. The
far clock in the slipping run is 3 % slow, so that its phase turns through one
period in 4 ns.

Fix
---

Not fixed. The logic is unchanged. The table gives, for each remedy, the worst
far phase's best sample and the largest sample of the own residual that the
threshold must reject with the far end matched and silent. Both come from the
same bench runs. The balanced code is the clock lane code with the least own
residual in the sweep at each corner (24 at tt, 28 at ss_hot and ss_cold, 12 at
ff_cold). Its far figure adds the separately run far clock and own residual,
which at code 16 read 2.3 to 7.5 mV higher than the run with both.

.. list-table:: Worst far sample / largest own sample (mV)
   :header-rows: 1

   * - Remedy
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - As built: four phases, code 16
     - 49.9 / 13.4
     - 27.6 / 22.4
     - 56.5 / 14.7
     - 61.8 / 9.7
   * - Own clock muted while a phase is scanned, four phases
     - 67.0 / none
     - 47.9 / none
     - 73.4 / none
     - 76.5 / none
   * - Own clock muted, eight phases
     - 80.8 / none
     - 61.0 / none
     - 92.0 / none
     - 103.4 / none
   * - Balanced clock lane code, four phases
     - 55.4 / 12.1
     - 41.2 / 9.2
     - 68.3 / 5.0
     - 75.3 / 6.9
   * - Eight scan phases, code 16
     - 53.1 / 20.9
     - 32.1 / 23.1
     - 57.1 / 16.9
     - 65.0 / 11.1
   * - Envelope detector, code 16
     - 53.1 / 21.0
     - 32.4 / 25.5
     - 59.2 / 18.2
     - 65.6 / 12.1

Ranked at ss_hot, where the margins are smallest:

1. Muting the own clock while a phase is scanned removes the own residual and
leaves the far clock alone: 47.9 mV on four phases and 61.0 mV on eight. It
serves the detect step only. The two ends must not mute at the same time, and
the loss-of-clock monitor after ready still sees the own clock, at the balanced
code. 2. A balanced clock lane code before the first detect takes the own
residual's largest sample from 22.4 to 9.2 mV and raises the worst far sample
to about 38 mV (41.2 mV from the separate runs). It also covers the monitor
after ready, where the clock lane runs at the median of the data lanes' codes.
The code that balances differs by corner (12 to 28). 3. Eight scan phases raise
the worst far sample by less than 5 mV with the own clock running, because they
also sample the own residual nearer its peak (23.1 mV at ss_hot). 4. An
envelope detector sees the own residual's whole peak (25.5 mV at ss_hot) and
the far clock at its worst relative phase (32.4 mV), the narrowest window of
the four.

Whichever is chosen, 13 steps lie above the worst far sample of every remedy at
ss_hot except the muted scan on eight phases, so the threshold code must come
down as well. With the balanced code the window at ss_hot runs from 9.2 mV to
about 38 mV. Its centre, near 24 mV, is about six steps. The zero's
quantisation and the step's spread over the seeds move the threshold by about 6
mV either way around its nominal place, which that window can absorb.

The first remedy was taken up afterwards: clock detect now listens only while
the own clock is muted, with the threshold at the zero plus 7 steps. Its
figures are in the note on clock detect with the own clock running.
