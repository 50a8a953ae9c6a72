* Levels over the last window of the muted run

.csparam stop={stop}
.csparam from_time={stop-window}
.tran 2p {stop} 0 2p uic

.control
set num_threads=1
run
if time[length(time) - 1] < stop - 1e-13
  echo "error: the transient stopped early"
  quit 1
end
echo "progress: transient done"

* Sentinels so that a failed measure is caught
let slicer_level = 1e30
let pad_level = 1e30
let far_level = 1e30
let replica_level = 1e30
let gate_level = 1e30
let pad_common = -1

let slicer_in = v(sump) - v(sumn)
let pad_in = v(padp) - v(padn)
let far_in = v(farp) - v(farn)
let replica_in = v(repp) - v(repn)
let gate_in = v(gatep) - v(gaten)
let common = (v(padp) + v(padn)) / 2
meas tran slicer_level avg slicer_in from=$&from_time to=$&stop
meas tran pad_level avg pad_in from=$&from_time to=$&stop
meas tran far_level avg far_in from=$&from_time to=$&stop
meas tran replica_level avg replica_in from=$&from_time to=$&stop
meas tran gate_level avg gate_in from=$&from_time to=$&stop
meas tran pad_common avg common from=$&from_time to=$&stop

if pad_common < 0 or abs(slicer_level) > 1 or abs(pad_level) > 1 or abs(far_level) > 1
  echo "error: a measurement failed"
  quit 1
end
if abs(replica_level) > 1 or abs(gate_level) > 1
  echo "error: a measurement failed"
  quit 1
end

let slicer_mv = slicer_level * 1e3
let pad_mv = pad_level * 1e3
let far_mv = far_level * 1e3
let replica_mv = replica_level * 1e3
let gate_mv = gate_level * 1e3
let common_mv = pad_common * 1e3
echo "slicer_mv = $&slicer_mv"
echo "pad_mv = $&pad_mv"
echo "far_pad_mv = $&far_mv"
echo "replica_mv = $&replica_mv"
echo "gate_mv = $&gate_mv"
echo "pad_common_mv = $&common_mv"
quit 0
.endc
