# Captured signoff sim outputs

Most of these files are the standard output of `signoff sim signoff/aucbidi.toml BENCH --corner CORNER [--at NAME=VALUE]` as printed on this machine, with the run folder in the last line renamed to the one that `make crossed` uses. The tests in `tests/test_crossed.py` read them.

| File | Run |
|---|---|
| `tx_mux2_tt.out` | tx_mux2 at tt, exit code 0 |
| `clock_buffer_ss_cold_high_vdd.out` | clock_buffer at ss_cold with vdd 0.735 V, exit code 0 |
| `clock_buffer_truncated.out` | the same output cut off inside a figure |
| `clock_buffer_refused.out` | clock_buffer at ss_cold with rscale and cscale set, refused with exit code 2 because the deck never names `{cscale}` |
| `slicer_failed.out` | slicer at ss_cold with vdd 0.735 V, exit code 1 after the deck's own error |
| `rloss_row_missed.out` | rloss at ss_cold with vdd 0.735 V, exit code 1 because two specification rows miss |
| `detector_shortened.out` | detector at ff_cold with 125 C and 0.665 V, exit code 1, whose result line signoff shortens (`and 19 more`) |
| `detector_values.csv` | the `spec/values.csv` that the same run wrote, with the values of the detector's specification rows |
