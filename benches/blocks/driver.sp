Transmit front end, pre-driver, driver and replica

* Shunt every node with 1 Gohm, because the off mute switches of the replica stall the time step without it
.option rshunt=1e9

* Supplies
Vdrv vdd_drv 0 {vdd}
Vrep vdd_rep 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vss vss 0 0

* Data with real edges, runs of eight bits at 62.5 ps
Vdata data 0 PULSE(0 {vdd} 0.5n 10p 10p 490p 1n)
Vdatab datab 0 PULSE({vdd} 0 0.5n 10p 10p 490p 1n)
Xinvp vss vdd_logic data txd INVx3_ASAP7_75t_L
Xinvn vss vdd_logic datab txdb INVx3_ASAP7_75t_L

* Static controls through 1 kohm, code 4 common mode and code 16 load
* An ideal source straight on these gate-only nodes stalls the time step, as soon as the replica's code switches are large.
Ven en_drive 0 {vdd}
Ren en_drive en 1k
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

* Transmit front end
Xpre txd txdb cm2 cm1 cm0 en mute gatep gaten vdd_drv vss predriver
Xdrv gatep gaten en padp padn vdd_drv vss driver
Xpadp padp vss pad_esd
Xpadn padn vss pad_esd
Xrep gatep gaten en mute code4 code3 code2 code1 code0 repp repn vdd_rep vss replica

* Summing amplifier inputs, 5 kohm and 5 fF per node
Vsum sum 0 0.5
Rsp padp sum 5k
Rsn padn sum 5k
Rsrp repp sum 5k
Rsrn repn sum 5k
Csp padp 0 5f
Csn padn 0 5f
Csrp repp 0 5f
Csrn repn 0 5f

* Line and far end, silent, then a 10 mV step each leg, then a one onto the high leg
Tlinep padp 0 farp 0 z0=50 td=75p
Tlinen padn 0 farn 0 z0=50 td=75p
Cfarp farp 0 {150f*cscale}
Cfarn farn 0 {150f*cscale}
Rfarp farp srcp 50
Rfarn farn srcn 50
Vfarp srcp 0 PWL(0 0.35 2.95n 0.35 2.97n 0.36 3.95n 0.36 3.97n 0.46 4.44n 0.46 4.46n 0.24 4.94n 0.24 4.96n 0.46 5.44n 0.46 5.46n 0.24 6n 0.24)
Vfarn srcn 0 PWL(0 0.35 2.95n 0.35 2.97n 0.34 3.95n 0.34 3.97n 0.24 4.44n 0.24 4.46n 0.46 4.94n 0.46 4.96n 0.24 5.44n 0.24 5.46n 0.46 6n 0.46)

* AC drive for the pad admittance, idle in the transient
Iacp 0 padp dc 0 ac 1
Iacn 0 padn dc 0 ac 1 180

.control
set num_threads=1
tran 0.5p 6n
if time[length(time) - 1] < 5.99e-9
  echo "error: transient stopped early"
  quit 1
end

let vd = v(padp) - v(padn)
let vc = (v(padp) + v(padn)) / 2
let hrp = v(xdrv.top) - v(xdrv.xp)
let hrn = v(xdrv.top) - v(xdrv.xn)
let failed = 0

* Measure settled levels, far end silent
let m_hi = -1e30
let m_lo = -1e30
let m_cm = -1e30
meas tran m_hi avg vd from=2.3n to=2.45n
meas tran m_lo avg vd from=2.8n to=2.95n
meas tran m_cm avg vc from=2n to=3n
if m_hi < -1e29 | m_lo < -1e29 | m_cm < -1e29
  let failed = 1
end

* Measure the edge between 20 and 80 percent
let lev20 = m_lo + 0.2 * (m_hi - m_lo)
let lev80 = m_lo + 0.8 * (m_hi - m_lo)
let m_t20 = -1e30
let m_t80 = -1e30
meas tran m_t20 when vd=$&lev20 rise=1 from=2.9n
meas tran m_t80 when vd=$&lev80 rise=1 from=2.9n
if m_t20 < -1e29 | m_t80 < -1e29
  let failed = 1
end

* Measure pad levels before and during the far step
let m_p1 = -1e30
let m_n1 = -1e30
let m_p0 = -1e30
let m_n0 = -1e30
let m_p1s = -1e30
let m_n1s = -1e30
let m_p0s = -1e30
let m_n0s = -1e30
meas tran m_p1 avg v(padp) from=2.3n to=2.45n
meas tran m_n1 avg v(padn) from=2.3n to=2.45n
meas tran m_p0 avg v(padp) from=2.8n to=2.95n
meas tran m_n0 avg v(padn) from=2.8n to=2.95n
meas tran m_p1s avg v(padp) from=3.3n to=3.45n
meas tran m_n1s avg v(padn) from=3.3n to=3.45n
meas tran m_p0s avg v(padp) from=3.8n to=3.95n
meas tran m_n0s avg v(padn) from=3.8n to=3.95n
if m_p1 < -1e29 | m_n1 < -1e29 | m_p0 < -1e29 | m_n0 < -1e29 | m_p1s < -1e29 | m_n1s < -1e29 | m_p0s < -1e29 | m_n0s < -1e29
  let failed = 1
end

* Measure current source headroom with the far end driving
let m_hrp = -1e30
let m_hrn = -1e30
meas tran m_hrp min hrp from=4.3n to=6n
meas tran m_hrn min hrn from=4.3n to=6n
if m_hrp < -1e29 | m_hrn < -1e29
  let failed = 1
end

* Measure supply currents over one pattern period
let m_idrv = -1e30
let m_vdd = -1e30
meas tran m_vdd avg v(vdd_drv) from=2n to=3n
let m_irep = -1e30
meas tran m_idrv avg i(vdrv) from=2n to=3n
meas tran m_irep avg i(vrep) from=2n to=3n
if m_idrv < -1e29 | m_irep < -1e29 | m_vdd < -1e29
  let failed = 1
end

if failed > 0
  echo "error: a measurement failed"
  quit 1
end

* Derive output impedance from a 10 mV step each leg behind 50 ohm
let dhp = m_p1s - m_p1
let dln = m_n1s - m_n1
let dhn = m_n0s - m_n0
let dlp = m_p0s - m_p0
let zhigh = (dhp / ((0.01 - dhp) / 50) + dhn / ((-0.01 - dhn) / 50)) / 2
let zlow = (dln / ((-0.01 - dln) / 50) + dlp / ((0.01 - dlp) / 50)) / 2

let swing = 1000 * (m_hi - m_lo)
let cm = 1000 * m_cm
let edge = 1e12 * (m_t80 - m_t20)
let headroom = 1000 * min(m_hrp, m_hrn)
let pdrv = -1e6 * m_idrv * m_vdd
let prep = -1e6 * m_irep * m_vdd
echo "swing_mvppd = $&swing"
echo "cm_mv = $&cm"
echo "edge_ps = $&edge"
echo "rout_high_ohm = $&zhigh"
echo "rout_low_ohm = $&zlow"
echo "headroom_mv = $&headroom"
echo "power_uw = $&pdrv"
echo "replica_power_uw = $&prep"
* Remove the pad and far-end capacitors, so that the line is a matched 50 ohm
alter @c.xpadp.c1[capacitance]=0
alter @c.xpadn.c1[capacitance]=0
alter @cfarp[capacitance]=0
alter @cfarn[capacitance]=0

* Measure the pad capacitance at 8 GHz, larger leg
* The follower output turns inductive above a few GHz, so this is the net susceptance that the return loss sees
ac lin 3 7.9g 8.1g
let cpad_p = imag(1 / v(padp) - 1 / 50) / (2 * pi * real(frequency))
let cpad_n = imag(1 / v(padn) - 1 / 50) / (2 * pi * real(frequency))
let m_cpp = -1e30
let m_cpn = -1e30
meas ac m_cpp find cpad_p at=8g
meas ac m_cpn find cpad_n at=8g
if m_cpp < -1e29 | m_cpn < -1e29
  echo "error: the pad admittance measurement failed"
  quit 1
end
let pad_cap = 1e15 * max(m_cpp, m_cpn)
echo "pad_cap_ff = $&pad_cap"
.endc
.end
