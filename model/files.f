--timescale 1ps/1fs
--unroll-count 1
--no-sched-zero-delay
model/aucbidi_model_pkg.sv
model/driver.sv
model/line.sv
model/replica.sv
model/echo_tap.sv
model/sum_amp.sv
model/slicer.sv
model/clock_buffer.sv
model/clock_divider.sv
model/deserialiser.sv
model/detector.sv
model/lane.sv
model/clock_lane.sv
model/end.sv
model/link.sv
