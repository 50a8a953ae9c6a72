Mux tree sent each byte d0 first
================================

What failed
-----------

The datasheet, the transmit gearbox and the model send ``d7`` first: the gearbox puts the first bit of each byte on ``tx_d[7]``, the model's driver launches ``tx_d[7]`` first and the deserialiser's ``rx7`` holds the oldest bit. With the transmit clocks of the datasheet (``ck8`` rising at 31.25 ps, ``ck4`` at 250 ps, ``ck2`` at 187.5 ps, words changing 62.5 ps into each 500 ps), ``mux8_halves`` sent ``d0`` first and ``d7`` last, so every byte left the pad reversed and the far end's PRBS7 checker would never lock.

The lane bench fed pin ``dk`` with the k-th bit of each byte, the tree's own order, so its PRBS7 rows passed. With its data pins taken from ``rtl/tx_gearbox.sv`` on Icarus, the lane at tt stopped in its own-launch timing run: the pad's bits matched the near stream at no lag, with 15 errors in 44 bits at the two best lags. The same pad waveform matched the near stream reversed within each byte with no error.

Cause
-----

Each ``tx_mux2`` passes its first input while its select is high and its second, latched, while it is low. The first rank paired ``d0``/``d4``, ``d2``/``d6``, ``d1``/``d5`` and ``d3``/``d7`` with ``d0``, ``d2``, ``d1`` and ``d3`` first, so the second rank made even = ``d0 d2 d4 d6`` and odd = ``d1 d3 d5 d7``, and the final rank, even first, gave ``d0`` to ``d7``. The tree was wired in the order of a bench that drove it in that order.

Fix
---

The first rank now pairs ``d7``/``d3``, ``d5``/``d1``, ``d6``/``d2`` and ``d4``/``d0``, so even = ``d7 d5 d3 d1``, odd = ``d6 d4 d2 d0`` and the word leaves ``d7`` first. Only the pin names of the four first-rank muxes moved; the clocks, devices and loads are as before, and the ``tx_mux2`` block bench drives each pin with the word bits of the pin that now sits where it sat, so it sends the same serial stream. With the gearbox's bytes the lane at tt (``signoff sim`` of bench ``lane``, schematic) gives the figures of before the change: 0 errors in 264 bits each way, eye 85.42 mV, residual echo 12.15 mV, energy 0.608 pJ and model eye error 24.53 %, and the fit's ``tx_mux2`` run the same copy and launch delays (7.49 and 29.33 ps). The clean-clone ``.ci/run`` of commit a8146e7 printed at every corner the lane, model, detector, pad and offset figures of the run of commit 8659294, before the change: lane errors 0, 0, 2 and 0 at tt, ss_hot, ss_cold and ff_cold, eyes 85.42, 82.74, 106.0 and 95.96 mV.
