Echo tap with a CMOS serialiser
===============================

What failed
-----------

To free the current switches of the phase switch, a variant serialised the
newer and the older bit in CMOS, each by two clocked inverters on the 8 GHz
clock, and fed one three-device switch a tail. It needs 100 devices against 92.
The tap block bench (``echo_tap.sp``, schematic netlist, ngspice outside
signoff) at tt gave 1.68 mV a code, but code 0 lay 1.45 mV off the line through
codes -16 and 15, against 0.55 mV for the current-mode mux, and the pulse
started 2.75 UI after the pre-driver input's edge instead of 2.59 UI.

Cause
-----

The error is a spike at the clock edge after a falling transition, where the
two clocked-inverter muxes hand over at slightly different times and the
switches see both bits high for a moment. The muxes also add their delay to the
tap's start.

Fix
---

Not kept. The tap switches the current with the clock phase (a current-mode
mux), whose edges are set by the clock alone, and the phase switch was given
the fins it needs (see Echo tap tail headroom).
