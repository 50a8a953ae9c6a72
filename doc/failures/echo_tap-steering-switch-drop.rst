Echo tap steering switches
==========================

What failed
-----------

The first cut of the tap steered each binary-weighted unit source to the
positive or negative tail through a one-fin switch, whatever the bit's weight.
At code 0 the tap should cancel itself, with 16 units on each tail. The tap
block bench (``echo_tap.sp``, run with ngspice on the schematic netlist at tt,
outside signoff) gave 0.82 mV a code, but code 0 still left 3.19 mV after each
transition against a copy with the tap off, the pulse of a code near -3.

Cause
-----

The 16-unit bit passes five times the current of the other bits' switches
through the same one-fin device, so its source sits lower and, with the short
channel's low output resistance, gives less than 16 units. The negative tail
then carries more than the positive one at code 0.

Fix
---

Every steering switch now has one finger a unit (16 fingers for bit 4), and the
fixed unit that sits on the negative tail passes a matching always-on switch,
so every source sees the same drop. With the same bench at a 33 kohm bias
resistor, code 0 left 0.36 mV at tt, 0.13 mV at ss_hot and 0.98 mV at ff_cold
against the tap off, which includes the shift of the summing amplifier's gain
with the tap's common-mode current.
