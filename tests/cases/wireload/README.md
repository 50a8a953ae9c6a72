# Wire-load report cases

Inputs for `tests/test_wireload.py`, typed in except `lane_ss_cold.out` and `offset_failed.out`.

| File | Content |
|---|---|
| `follower.sch`, `follower.spice` | a small cell with two wire loads on a follower source and a pad, a lower-case "Local Wire" on a bias net, a pad capacitor, and a transistor whose comment names a wire |
| `lane_tt.out` | a `lane` result line in the form that `signoff sim` prints, shortened (`and 1 more`), with its row lines |
| `lane_ss_cold.out` | the standard output of `signoff sim signoff/aucbidi.toml lane --corner ss_cold -D netlists=build/wireload/xschem`, exit code 1 because two rows miss |
| `lane_tt_command.log` | lines of the lane's own log, with figures as the bench prints them |
| `swing_garbled.out` | a `swing` result line with a figure that is not a number |
| `offset_failed.out` | the standard output of `signoff sim signoff/aucbidi.toml offset --corner ss_cold -D netlists=build/wireload/xschem`, exit code 1 after the bench stopped because two seeds gave no result |
| `baseline.toml` | a baseline file of four figures at tt, one of them `no figure` |
