* Settled far-pad swing at the end of the run of ones and the run of zeros

* windows of 4 UI ending 1 UI before the end of each run
* The near pad follows the next data edge within a fraction of a UI, so the windows stop 1 UI short of it.
.csparam high_from={first_edge+(run_bits-5)*ui}
.csparam high_to={first_edge+(run_bits-1)*ui}
.csparam low_from={first_edge+(2*run_bits-5)*ui}
.csparam low_to={first_edge+(2*run_bits-1)*ui}
.csparam stop={first_edge+2*run_bits*ui}
.tran 1p {first_edge+2*run_bits*ui}

.control
set num_threads=1

echo "swing: transient over a run of ones and a run of zeros"
run
if time[length(time) - 1] < stop - 1e-13
  echo "error: the transient stopped early"
  quit 1
end

let far = v(farp) - v(farn)
let near = v(padp) - v(padn)
let m_far_high = -1e30
let m_far_low = -1e30
let m_near_high = -1e30
let m_near_low = -1e30
meas tran m_far_high avg far from=$&high_from to=$&high_to
meas tran m_far_low avg far from=$&low_from to=$&low_to
meas tran m_near_high avg near from=$&high_from to=$&high_to
meas tran m_near_low avg near from=$&low_from to=$&low_to
if m_far_high < -1e29 | m_far_low < -1e29 | m_near_high < -1e29 | m_near_low < -1e29
  echo "error: a swing measure failed"
  quit 1
end

* high less low, so a pad that moves the wrong way reads negative
let far_swing = 1000 * (m_far_high - m_far_low)
let near_swing = 1000 * (m_near_high - m_near_low)
let far_high = 1000 * m_far_high
let far_low = 1000 * m_far_low
echo "far_pad_mvppd = $&far_swing"
echo "launch_mvppd = $&near_swing"
echo "far_high_mv = $&far_high"
echo "far_low_mv = $&far_low"
.endc
