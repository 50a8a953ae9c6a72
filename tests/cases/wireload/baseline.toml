source = "a typed-in set of figures"

[tt.lane]
bit_errors = 0
eye_height_mv = 102.1

[tt.swing]
far_pad_mvppd = 286.7

[tt.offset]
residual_mv = "no figure"
