Far receiver sampling late at ss_cold
=====================================

What failed
-----------

With the driver's steered current, the transistor lane at ss_cold makes 2
errors in 289 bits at the far end's ideal receiver (clean-clone run of
9a6e373), where the first driver made 43. This end's slicers and deserialisers
make none.

Cause
-----

The far receiver's samples were taken again from the run's waveforms, on this
end's forwarded clock plus the far end's buffer delay (13.65 ps), as the lane
bench takes them, and with the instants moved together in steps of 10 ps. The
smallest sample at the instants is 0 mV, and both errors sit on a single one
after four zeros. Moved 20 ps earlier, every sample clears 37.6 mV. The far
receiver therefore samples about a third of a UI after its eye centre at
ss_cold. At tt the centre lies about 10 ps before the instants (67.6 mV there
against 49.3 mV at the instants), at ss_hot about 5 ps after them and at
ff_cold at them, so the error is the spread of the forwarded clock's timing
against the data over corners, as this end's slicers show (0.11 to 0.13 UI
late at tt, ss_hot and ss_cold), and not the amplitude: the eye at the right
instant is open by more than 37 mV at every corner.

Fix
---

Not built. The launch copy and the receive buffer must track over corners
within the 0.1 UI budget without a phase trim. The data path through the final
mux (launch delay 29 ps at tt) and the clock lane's dummy mux and pre-driver are
where the spread has to be found.
