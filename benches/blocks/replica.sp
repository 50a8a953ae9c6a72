Replica load and echo match

* Shunt every node with 1 Gohm, because the off mute switches of the replica stall the time step without it
.option rshunt=1e9
.include $ROOT/spice/channel.sp

* Supplies
Vdrv vdd_drv 0 {vdd}
Vrep vdd_rep 0 {vdd}
Vsum vdd_sum 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vss vss 0 0

* Data with real edges, runs of eight bits at 62.5 ps
Vdata data 0 PULSE(0 {vdd} 0.5n 10p 10p 490p 1n)
Vdatab datab 0 PULSE({vdd} 0 0.5n 10p 10p 490p 1n)
Xinvp vss vdd_logic data txd INVx3_ASAP7_75t_L
Xinvn vss vdd_logic datab txdb INVx3_ASAP7_75t_L

* Static controls through 1 kohm
* An ideal source straight on these gate-only nodes stalls the time step, as soon as the replica's code switches are large.
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Voff off_drive 0 0
Roff off_drive off 1k
Vmute mute_drive 0 0
Rmute mute_drive mute 1k
Vcm2 cm2_drive 0 {vdd}
Rcm2 cm2_drive cm2 1k
Vcm1 cm1_drive 0 0
Rcm1 cm1_drive cm1 1k
Vcm0 cm0_drive 0 0
Rcm0 cm0_drive cm0 1k
Vc4 code4_drive 0 {vdd}
Rc4 code4_drive code4 1k
Vc3 code3_drive 0 0
Rc3 code3_drive code3 1k
Vc2 code2_drive 0 0
Rc2 code2_drive code2 1k
Vc1 code1_drive 0 0
Rc1 code1_drive code1 1k
Vc0 code0_drive 0 0
Rc0 code0_drive code0 1k

* Transmit front end with its replica
Xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv vss predriver
Xdrv gatep gaten en padp padn vdd_drv vss driver
Xpadp padp vss pad_esd
Xpadn padn vss pad_esd
Xrep gatep gaten en mute code4 code3 code2 code1 code0 repp repn vdd_rep vss replica

* Summing network of sum_amp with its lift switch, 5 fF for the pair's gate and wire
* The pad and the replica are balanced at these nodes, as the amplifier weighs them.
Rpa padp suma {1500*rscale}
Rra repn suma {1425*rscale}
Rla lift suma {1200*rscale}
Rpb padn sumb {1500*rscale}
Rrb repp sumb {1425*rscale}
Rlb lift sumb {1200*rscale}
Nlift lift vss vdd_sum vdd_sum pmos_lvt l=20n nfin=4 nf=8 asej={4*8*7.3e-16} adej={4*8*7.3e-16} psej={8*(4*54e-9+54e-9)} pdej={8*(4*54e-9+54e-9)}
Csa suma 0 {5f*cscale}
Csb sumb 0 {5f*cscale}
Clift lift 0 {0.15f*cscale}

* Line to a silent far end
Xline padp padn farp farn vss stripline_12mm
Cfarp farp 0 {150f*cscale}
Cfarn farn 0 {150f*cscale}
Rfarp farp far 50
Rfarn farn far 50
Vfar far 0 0.35

* Line alone, driven on one leg
Xzline zl zln zfp zfn vss stripline_12mm
Rzfp zfp 0 50
Rzfn zfn 0 50
Rzln zln 0 50
Izl 0 zl dc 0 ac 1

* Copy of the replica's line-shape network, to turn its voltage into the load current
Irc 0 zrc dc 0 ac 1
Rrc zrc 0 {46*rscale}
Crc zrc 0 {1150f*cscale}

* Muted replica driven differentially at its outputs, biased so that its load switches see their working levels
Xzrep off off en en code4 code3 code2 code1 code0 zrp zrn vdd_rep vss replica
Izrp 0 zrp dc 0 ac 1
Izrn zrn 0 dc 0 ac 1

.control
set num_threads=1

* Book every code's results in the first plot, because each transient opens its own
op
let vhigh = @vrep[dc]
let sum_level = vector(32) * 0 + 1e30
let pad_level = vector(32) * 0 + 1e30
let echo_mid = vector(32) * 0
let echo_all = vector(32) * 0
let skew = vector(32) * 0

* Refer the summing nodes to the pad
let share = (1 / 1500) / (1 / 1500 + 1 / 1425 + 1 / 1200)
set share_value = "$&share"
set base = "$curplot"

* Search the code on the mid-run balance, then run both neighbours and both ends
let code = 0
let bit = 16
let trial = 16
let searching = 1
while trial >= 0
  let bits = trial
  foreach name vc0 vc1 vc2 vc3 vc4
    let level = vhigh * (bits - 2 * floor(bits / 2))
    alter $name dc=$&level
    let bits = floor(bits / 2)
  end
  set index = "$&trial"

  tran 0.5p 2.6n
  if time[length(time) - 1] < 2.59e-9
    echo "error: transient stopped early at code $index"
    quit 1
  end

  * Measure the mid-run levels
  let vpad = v(padp) - v(padn)
  let vrep = v(repp) - v(repn)
  let vsum = (v(suma) - v(sumb)) / $share_value
  let m_pad = -1e30
  let m_sum = -1e30
  meas tran m_pad avg vpad from=2.2n to=2.45n
  meas tran m_sum avg vsum from=2.2n to=2.45n

  * Measure the pad-to-replica skew on both edges, positive when the replica is later
  let m_pf = -1e30
  let m_pr = -1e30
  let m_rf = -1e30
  let m_rr = -1e30
  meas tran m_pf when vpad=0 fall=1 from=1.4n
  meas tran m_pr when vpad=0 rise=1 from=1.4n
  meas tran m_rf when vrep=0 fall=1 from=1.4n
  meas tran m_rr when vrep=0 rise=1 from=1.4n
  if m_pad < -1e29 | m_sum < -1e29 | m_pf < -1e29 | m_pr < -1e29 | m_rf < -1e29 | m_rr < -1e29
    echo "error: a level or crossing measurement failed at code $index"
    quit 1
  end

  * Sample the echo mid-UI for 16 UI after the pad's fall, and over every phase
  let worst = 0
  let k = 0
  while k < 16
    let at_time = m_pf + (k + 0.5) * 62.5e-12
    let m_sample = -1e30
    meas tran m_sample find vsum at=$&at_time
    if m_sample < -1e29
      echo "error: a sample failed at code $index"
      quit 1
    end
    if abs(m_sample) > worst
      let worst = abs(m_sample)
    end
    let k = k + 1
  end
  let m_dmax = -1e30
  let m_dmin = 1e30
  meas tran m_dmax max vsum from=$&m_pf to=$&m_pf+1n
  meas tran m_dmin min vsum from=$&m_pf to=$&m_pf+1n
  if m_dmax < -1e29 | m_dmin > 1e29
    echo "error: the phase sweep failed at code $index"
    quit 1
  end

  set v_sum = "$&m_sum"
  set v_pad = "$&m_pad"
  set v_mid = "$&worst"
  let phase_worst = max(abs(m_dmax), abs(m_dmin))
  set v_all = "$&phase_worst"
  let edge_skew = ((m_rf - m_pf) + (m_rr - m_pr)) / 2
  set v_skew = "$&edge_skew"
  echo "code $index: summing level $v_sum V, pad level $v_pad V, skew $v_skew s"

  * Book the trial in the first plot
  setplot $base
  let sum_level[$index] = $v_sum
  let pad_level[$index] = $v_pad
  let echo_mid[$index] = $v_mid
  let echo_all[$index] = $v_all
  let skew[$index] = $v_skew

  * Move the code up while the replica outweighs the pad, because a higher code gives a smaller replica swing
  if searching > 0
    if sum_level[trial] < 0
      let code = trial
    end
    let bit = floor(bit / 2)
    if bit < 1
      let searching = 0
    end
  end

  * Choose the next code
  let trial = -1
  if searching > 0
    let trial = code + bit
  else
    if sum_level[code] > 1e29
      let trial = code
    end
    if trial < 0 & code < 31
      if sum_level[code + 1] > 1e29
        let trial = code + 1
      end
    end
    if trial < 0 & sum_level[0] > 1e29
      let trial = 0
    end
    if trial < 0 & sum_level[31] > 1e29
      let trial = 31
    end
  end
end

* Take the closer of the two codes around the balance
* The launch margins say how far the pad's level can rise or fall before code 0 or code 31 is reached.
let best = code
if code < 31
  if abs(sum_level[code + 1]) < abs(sum_level[code])
    let best = code + 1
  end
end
let neighbour = code + 1
if best > code
  let neighbour = code
end
if code > 30
  let neighbour = 30
end
let code_step = 1000 * abs(sum_level[neighbour] - sum_level[best])
let margin_up = -100 * sum_level[0] / pad_level[best]
let margin_down = 100 * sum_level[31] / pad_level[best]
let echo_best = 1000 * echo_mid[best]
let echo_phases = 1000 * echo_all[best]
let skew_best = 1e12 * skew[best]

* Set the best code
let bits = best
foreach name vc0 vc1 vc2 vc3 vc4
  let level = vhigh * (bits - 2 * floor(bits / 2))
  alter $name dc=$&level
  let bits = floor(bits / 2)
end
set best_code = "$&best"
set code_step_mv = "$&code_step"
set margin_up_pct = "$&margin_up"
set margin_down_pct = "$&margin_down"
set echo_best_mv = "$&echo_best"
set echo_phases_mv = "$&echo_phases"
set skew_ps = "$&skew_best"

* Compare line and replica load from DC to 8 GHz at the best code
ac lin 162 1 8.05g
let zline = v(zl)
let iload = (v(xzrep.la) - v(xzrep.lb)) / v(zrc)
let zrep = (v(zrp) - v(zrn)) / iload / 8
let err = abs(zrep - zline) / abs(zline)
let zl_mag = abs(zline)
let zr_mag = abs(zrep)
let m_zl0 = -1e30
let m_zl1 = -1e30
let m_zl8 = -1e30
let m_zr0 = -1e30
let m_zr1 = -1e30
let m_zr8 = -1e30
let m_err = -1e30
meas ac m_zl0 find zl_mag at=1
meas ac m_zl1 find zl_mag at=1g
meas ac m_zl8 find zl_mag at=8g
meas ac m_zr0 find zr_mag at=1
meas ac m_zr1 find zr_mag at=1g
meas ac m_zr8 find zr_mag at=8g
meas ac m_err max err from=1 to=8g
if m_zl0 < -1e29 | m_zl1 < -1e29 | m_zl8 < -1e29 | m_zr0 < -1e29 | m_zr1 < -1e29 | m_zr8 < -1e29 | m_err < -1e29
  echo "error: a load measurement failed"
  quit 1
end
let zline_dc = m_zl0
let zline_1g = m_zl1
let zline_8g = m_zl8
let zrep_dc = m_zr0
let zrep_1g = m_zr1
let zrep_8g = m_zr8
let load_error = 100 * m_err
echo "zline_dc_ohm = $&zline_dc"
echo "zline_1g_ohm = $&zline_1g"
echo "zline_8g_ohm = $&zline_8g"
echo "zrep_dc_ohm = $&zrep_dc"
echo "zrep_1g_ohm = $&zrep_1g"
echo "zrep_8g_ohm = $&zrep_8g"
echo "load_error_max_pct = $&load_error"

* Report the code search
echo "echo_best_code = $best_code"
echo "code_step_mv = $code_step_mv"
echo "launch_margin_up_pct = $margin_up_pct"
echo "launch_margin_down_pct = $margin_down_pct"
echo "echo_best_mv = $echo_best_mv"
echo "echo_all_phases_mv = $echo_phases_mv"
echo "edge_skew_ps = $skew_ps"
.endc
.end
