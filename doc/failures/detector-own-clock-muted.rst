Clock detect with the own clock running
=======================================

What failed
-----------

Clock detect compared the detector's samples against its threshold while this
end's own clock ran. The own clock's residual at the clock lane's summing copy
adds to the far clock as a second 8 GHz phasor, locked to the detector's four
phases, so at the worst far phase it subtracts from every sample, and with the
far pad open it alone crosses the threshold. With the threshold at the zero
plus 13 steps, bench ``detector`` gave the figures below (failure note on the
detector's phase coverage).

.. list-table:: Before, threshold at the zero plus 13 steps
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Far phases missed, of 16
     - 3
     - 10
     - 4
     - 0
   * - False detects, matched / pad open, of 4
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 1
   * - Far margin / echo margin (mV)
     - -3.5 / -0.8
     - -27.2 / 25.6
     - -9.8 / 22.4
     - 5.6 / -32.3

Cause
-----

No threshold separates the far clock at its worst phase from the own residual
alone while both are present. At ss_hot the far clock's worst phase gives 27.6
mV with the own clock running at the reset code 16, and the own residual alone
reaches 22.4 mV. With the far pad open the own residual reaches 83.1 mV at
ff_cold.

Change
------

The sequencer now listens only while its own clock is muted, and the
threshold comes down to the zero plus 7 steps.

* Role B keeps its clock muted in clock detect and scans the four phases.
* Role A calls: it runs its clock for 74 word cycles and then mutes it for
  one scan window of 37 cycles on the next phase, and so on.
* Role B, on hearing role A, replies with its own clock for 600 cycles,
  then mutes it and listens at the phase it found.
* Role A hears the reply in a listen window. It runs its clock for 640
  cycles, so that the reply has ended, and then mutes it for a marker of 96
  cycles. A far clock heard in the marker means that the far end is no
  listening role B, and role A returns to clock detect.
* Role B takes an absence of 64 cycles or more, followed by the far clock's
  return, as the marker. Shorter absences are role A's listen windows.

After its own calibration (from the end of its own slot, and in ready) an end
compares with its own clock running, at the median code, to catch a lost far
clock. A phase found with the own clock muted can fail once the own clock
runs, so this monitor moves to the next phase after a failed window of 16
cycles and loses the clock only after four failed windows in a row. Between the
start of the slots and the end of the own slot it takes no loss decision,
because the clock lane still runs at the reset code there.

The transistor bench follows. Its slipping far clock runs with the own clock
muted. The own residual with the far end matched stays, because the monitor
compares while the own clock runs. The run with the far pad open is replaced by
the own clock running, then muted, with the detector deciding from 1 ns after
the mute.

Figures
-------

From ``signoff sim signoff/aucbidi.toml detector --corner CORNER`` on the
transistor schematics with estimated wire loads and nominal devices. The
judged figures take the worst over every sampling delay that fits the
decisions.

.. list-table:: After, threshold at the zero plus 7 steps
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Zero code / zero flag
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Static threshold (mV)
     - 28.9
     - 29.7
     - 30.5
     - 25.4
   * - Far phases missed, own clock muted, of 16
     - 0
     - 0
     - 0
     - 0
   * - False detects, matched and running / pad open and muted, of 4
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Worst far sample, own clock muted (mV)
     - 60.5
     - 41.8
     - 64.1
     - 77.2
   * - Own residual, matched and running, largest sample (mV)
     - 16.2
     - 23.8
     - 18.2
     - 12.1
   * - Own clock muted, far pad open, largest sample (mV)
     - 16.2
     - 11.0
     - 9.9
     - 18.6
   * - Far margin / echo margin (mV)
     - 31.6 / 12.6
     - 12.1 / 5.9
     - 33.6 / 12.3
     - 51.8 / 6.8
   * - Monitor at code 16: far phases missed, margin (mV)
     - 0, 20.7
     - 1, -2.1
     - 0, 18.7
     - 0, 30.9
   * - Far phases at which a found phase fails with the own clock running
     - 5
     - 5
     - 5
     - 7

Every far phase is now counted at every corner, and no phase counts the own
clock. With the far pad open and the own clock muted a steady 8 GHz signal of
9.9 to 18.6 mV remains at the detector, which is the muted clock lane's leak
rather than a tail. It stays 6.8 mV (ff_cold) to 20.6 mV (ss_cold) under the
threshold, and at ff_cold it sets the echo margin.

What remains
------------

The monitor's figures are taken at the reset code 16, the bench's only clock
lane code with the far clock. At ss_hot the best of four phases with both
clocks falls 2.1 mV under the threshold at one far phase, so the monitor
could lose a present far clock there. The replica sweep gives 35.3 mV at code
20 and 38.3 mV at code 24 for the same figure, against own residuals of 18.0
and 13.7 mV, so the monitor holds once the median code is 20 or more at
ss_hot. The median that the logic reaches on transistors at ss_hot has not
been measured. At every corner five to seven far phases have a phase that
passes with the own clock muted and fails with it running, which is why the
monitor moves to another phase rather than giving up at once.

A far end that restarts while this end is between the start of the slots and
the end of its own slot is seen only at the end of its own slot. The steps
in between can time out and set their sticky flags, and a flagged end waits
for a restart.

Over the eight mismatch seeds at ss_hot (``DETECTOR_SEEDS=all``) no seed
misses a far phase or counts the own clock, and the far margin is 6.0 mV at
worst (seed 5). The monitor at code 16 misses one to three far phases at
seven seeds (margin down to -8.1 mV), and at seed 6 the own residual with the
far end matched is sampled 4.0 mV over the threshold, so the monitor at the
reset code is not sound over mismatch at ss_hot. The seeds were not run at the
other corners, and the model bench was not run with this change.
