Pre-driver mute left a level at the pad
=======================================

What failed
-----------

The offset loop trims with the data and replica muted at both ends. The pre-driver muted by shorting its outputs with one NMOS switch while the input pair still steered the whole tail current into one output, the one set by the muted word of zeros. The switch's resistance left about 51 mV between the follower gates at tt, and the driver passed it to the pad.

The mute bench (both ends muted through the 12 mm line, the far end a muted copy of the launch) read these levels:

======= ================= =============
corner  slicer input (mV) near pad (mV)
======= ================= =============
tt      -60.5             -66.4
ss_hot  -46.4             -63.4
ss_cold -50.0             -54.7
ff_cold -72.1             -69.0
======= ================= =============

With the model applying that level while a bit-lane is muted, the model bench at tt trained the trims to it (-15), the echo loop ran the replica code to 30 and the tap loop to +15, and neither end was ready after 50 us (flags 0x32 and 0x12). The lane bench stopped, because its training on the model did not reach ready. Before, the model took a muted driver as silent and the fit took the muted pad level out of the summing offset, so no bench showed it.

Cause
-----

A short across a current-steered load cannot balance it. The level is the tail current times the switch in parallel with the loads, so no switch of useful size takes it under a fraction of a trim step.

Fix
---

The pre-driver now has a second tail, equal to the first, that feeds two PMOS devices of half a pair device each, one into each output. The mute turns the data tail off and this tail on, so each load carries half the current, the common mode stays where static data holds it, and the pair's data no longer reaches the outputs. The short stays and shunts what mismatch leaves. The same mute bench reads under 0.04 mV at the slicer input at every corner, and the row `mute_shift` reads 0.001, 0.032, 0.006 and 0.004 mV at tt, ss_hot, ss_cold and ff_cold (model bench through `signoff sim`). The model bench is ready at 7.975 us at tt, ss_cold and ff_cold and 8.53 us at ss_hot (8.42 us before), with the replica codes of before the change at every corner and the tap codes except at ss_cold (-2 in place of -3).

The new devices add drain capacitance to the follower gates, which slows the driver bench's edge by 0.3 ps at every corner and moves the return loss by up to 0.07 dB. The muted clock lane no longer steers current with its clock, so with the far pad open it leaves under 1 mV at its detector at tt, ss_hot and ff_cold in place of 8 to 13 mV. With an 8 GHz clock at the pair, though, the tail's mean current is lower than with static data, so the muted pre-driver's common mode sits about 23 mV above its level with the clock running at ss_cold. The detector's open-pad run mutes while the end is still starting up there, and this step slows the start-up's decay for about 0.5 ns, so its largest sample rose from 18.6 to 20.9 mV (row `detector_open_pad_settle`).
