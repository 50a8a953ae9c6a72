## Link budget

The budget (`aucbidi/budget.py`) turns one corner's fitted model parameters into a statistical eye and a bathtub at a bit error ratio of 1e-12. It uses the model's own equations, so the pulse at the slicer input is the summing gain and pole applied to the far launch through the line (`through_step`, with both pads and the far end's driver in it), and the own launch is what the replica and the delayed echo tap leave of it at their codes. Every figure it gives is a model estimate under the noise and jitter below, not a measured error rate.

The bench `model` prints the budget's figures after the fit and the model runs, from the corner's `params.txt` at the replica and tap codes that the logic found for lane 0 of end A. A budget that cannot be computed (a missing or garbled parameter, an opening whose edge lies outside the phases swept) stops the bench with an error.

| Figure | Meaning |
|---|---|
| `margin_ui` | eye width at 1e-12 in UI, at a threshold one trim step from the eye's middle, worst over the own launch's phase |
| `budget_eye_mv` | eye height at 1e-12 at the centre of that width, worst over the own launch's phase (mV at the slicer input) |

You can run the budget on any parameter file. Without codes it takes the replica and tap codes with the least worst-phase echo.

    python3 -m aucbidi.budget build/budget-sim/spec/model/tt/model/fit/params.txt --replica-code 13 --tap-code -2

Besides the two figures above it prints the centre of the 1e-12 opening from the model's sampling instant (`budget_centre_ui`), the main cursor, the echo's peak distortion, the threshold offset, and the line's Sdd21 at 8 GHz and pulse peak.

### What it computes

- Channel. The 12 mm line's mixed-mode S-parameters (Sdd, 100 ohm) come from the RLGC element values of `aucbidi/channel.py` through scikit-rf, and its pulse response from Sdd21 by an inverse FFT. These describe the line alone between matched ports. The eye itself uses the fitted tables, which hold the line together with the driver, both pads and the far end.
- Pulse. A symbol of +1 (a drive of +1/2 for one UI) gives half the slicer-input step's change over one UI, as in the model. The step tables are linear between their grid points and end 40 UI after the edge.
- Intersymbol interference. Every far bit other than the one sampled is +1 or -1 with equal chance and independently, and its cursors are summed by convolving two-point distributions on 50 uV bins. Every pattern counts, including the worst, so the eye is smaller than that of a PRBS7 run.
- Residual echo. The own bits are independent of the far bits. The echo pulse is the summing gain and pole on the pad step less the replica step (interpolated at the replica code as the model does), plus the tap code times `tap_step`. The own launch's phase against the far sampling instant is not fixed, so the budget takes each of the 16 grid phases and reports the worst.
- Noise. 2 mV rms, Gaussian, referred to the slicer input. The summing gain is 0.90 at tt, so the same noise referred to the pad would give 1.8 mV here.
- Jitter. The sampling instant has a dual Dirac of 3 ps peak to peak (the duty-cycle error) and 0.5 ps rms of Gaussian random jitter. The error ratio at a phase is the mean of the jitter-free error ratio over this distribution, on a grid of UI/256.
- Offset. The trim loop leaves up to one trim step of the slicer's offset, so the decision threshold sits one step from the eye's middle. The step is the largest threshold change per code in the fitted trim table (4.25 mV at tt). The data are symmetric, so an offset of either sign gives the same eye.

A wall of the eye errs only when the neighbouring bit differs and, with the duty-cycle error, on one Dirac of two. Each wall therefore lies at the normal quantile of 4e-12, 6.85 sigma, where the textbook dual-Dirac total jitter uses 7.03 sigma. At 0.5 ps rms this is 0.006 UI of width.

### What it leaves out

The summing amplifier's offset and the slicer's mismatch are taken as trimmed, and only the trim step remains. The offset bench's worst residual on transistors (8.76 mV at tt) is larger than one trim step; with that offset as the threshold the tt width is 0.620 UI. The budget also leaves out the slicer's hysteresis at large trim codes, the difference between rising and falling steps, the summing amplifier's limited input range, crosstalk, supply noise, and ends at different corners. The width is the opening itself and does not count how far the model's instant lies from its centre.

### Results at tt

`aucbidi.budget` on `tests/cases/model/tt_params.txt`, the parameter file of the fit at tt that bench `model` ran on this release's circuits, at replica code 13 and tap code -2, the codes that the logic found for lane 0 of end A on it (`tb_model +run=echo +seed=1`). The rows without noise and jitter, and without the own echo, are the same eye computed with those terms set to zero. Figures from the model, estimates under the noise and jitter above.

| Figure | tt |
|---|---|
| `margin_ui`, eye width at 1e-12 (UI) | 0.654 |
| `budget_eye_mv`, eye height at 1e-12 (mV) | 107.2 |
| Width and height without noise or jitter (UI, mV) | 0.811, 127.8 |
| Width and height without the own echo (UI, mV) | 0.722, 127.6 |
| Centre of the 1e-12 opening from the model's instant (UI) | -0.019 |
| Main cursor at the model's instant (mV) | 99.3 |
| Residual echo, peak distortion at the worst phase (mV) | 12.5 |
| Threshold offset, one trim step (mV) | 4.25 |
| Line alone: Sdd21 at 8 GHz (dB), pulse peak | -3.0, 0.850 |

The specification's stretch row asks for a horizontal margin of 0.2 UI or more at 1e-12, and the estimate at tt is 0.654 UI. The other corners were not run here (the model bench's table in the README gives them). The worst own-launch phase for the width (11 of 16) is not the worst for the height (2 of 16), and each figure takes its own worst.

![Bathtub at tt](plots/bathtub.png)

The plot is made by `python3 -m aucbidi.plot_bathtub` from `tests/cases/model/tt_params.txt` at replica code 13 and tap code -2, the codes that the logic finds on the model with these parameters (`tb_model +run=echo`, seed 1). On the left are the bathtubs of every own-launch phase, the worst in colour. On the right is the error ratio against the threshold at the centre of the worst phase for height. It is a model estimate.

### Tests

`python3 -m pytest -q tests/test_budget.py` checks the budget against cases with known answers. A single-pole S21 gives its closed-form pulse, and a pulse of known cursors gives its eye height with and without noise. A noiseless ideal pulse gives a width of 1 UI, the duty-cycle error alone removes 3 ps, and jitter alone gives the Gaussian width. The worst echo phase is found in either order. The full tt budget without noise or jitter gives the peak-distortion eye, and a missing parameter, a garbled or cut-short file, or a wrong UI fails with an error.
