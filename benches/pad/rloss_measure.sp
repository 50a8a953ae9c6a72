* Differential return loss at padp and padn

* differential port, 50 ohm a leg to the silent far end's mid level
* Each leg is driven by 1 V and -1 V of AC, so Sdd11 = v(padp) - v(padn) - 1 in mixed mode.
vportp portp 0 dc 0.35 ac 1
vportn portn 0 dc 0.35 ac 1 180
rportp portp padp 50
rportn portn padn 50

.control
set num_threads=1

* hold the driver high (state 1), then low (state 0)
foreach state 1 0
  alterparam drive_state=$state
  reset

  echo "rloss: operating point, driver $state"
  op
  let pad = 1000 * (v(padp) - v(padn))
  set pad_$state = $&pad

  echo "rloss: sweep 10 MHz to 8 GHz, driver $state"
  ac dec 100 10meg 8g
  let rl = db(v(padp) - v(padn) - 1)
  let m_worst = -1e30
  let m_worst_at = -1e30
  meas ac m_worst max rl from=10meg to=8g
  meas ac m_worst_at max_at rl from=10meg to=8g
  if m_worst < -1e29 | m_worst_at < -1e29
    echo "error: the return-loss measure failed, driver $state"
    quit 1
  end
  let worst_ghz = m_worst_at / 1e9
  set db_$state = $&m_worst
  set ghz_$state = $&worst_ghz
end

* refuse a driver that did not take the state it was given
if $pad_1 < 20 | $pad_0 > -20
  echo "error: the pad does not follow the driver state ($pad_1 mV high, $pad_0 mV low)"
  quit 1
end

echo "high_db = $db_1"
echo "low_db = $db_0"
echo "high_worst_ghz = $ghz_1"
echo "low_worst_ghz = $ghz_0"
echo "high_pad_mv = $pad_1"
echo "low_pad_mv = $pad_0"
.endc
