transmit mux tree bench
.include $ROOT/spice/mux8.sp

* Supplies
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* Data word, one kit inverter per input
* Each source is the complement of its input. Words change every 500 ps at 62.5 ps, mid ck2 low phase.
* The tree sends d7 first, so the expected serial bits below read d7 to d0 of each word.
Vd0 d0_source 0 pwl(0 {vdd} 557.5p {vdd} 567.5p 0 1557.5p 0 1567.5p {vdd})
Vd1 d1_source 0 pwl(0 {vdd} 1057.5p {vdd} 1067.5p 0 1557.5p 0 1567.5p {vdd} 2057.5p {vdd} 2067.5p 0)
Vd2 d2_source 0 pwl(0 {vdd} 57.5p {vdd} 67.5p 0 1057.5p 0 1067.5p {vdd} 2057.5p {vdd} 2067.5p 0)
Vd3 d3_source 0 pwl(0 {vdd} 557.5p {vdd} 567.5p 0 1057.5p 0 1067.5p {vdd} 1557.5p {vdd} 1567.5p 0 2057.5p 0 2067.5p {vdd})
Vd4 d4_source 0 pwl(0 {vdd} 57.5p {vdd} 67.5p 0 1057.5p 0 1067.5p {vdd} 2057.5p {vdd} 2067.5p 0)
Vd5 d5_source 0 pwl(0 {vdd} 57.5p {vdd} 67.5p 0 557.5p 0 567.5p {vdd} 1057.5p {vdd} 1067.5p 0 2057.5p 0 2067.5p {vdd})
Vd6 d6_source 0 pwl(0 {vdd} 1057.5p {vdd} 1067.5p 0)
Vd7 d7_source 0 pwl(0 {vdd} 57.5p {vdd} 67.5p 0 1057.5p 0 1067.5p {vdd} 1557.5p {vdd} 1567.5p 0 2057.5p 0 2067.5p {vdd})
Xd0 0 vdd_drive d0_source d0 INVx2_ASAP7_75t_L
Xd1 0 vdd_drive d1_source d1 INVx2_ASAP7_75t_L
Xd2 0 vdd_drive d2_source d2 INVx2_ASAP7_75t_L
Xd3 0 vdd_drive d3_source d3 INVx2_ASAP7_75t_L
Xd4 0 vdd_drive d4_source d4 INVx2_ASAP7_75t_L
Xd5 0 vdd_drive d5_source d5 INVx2_ASAP7_75t_L
Xd6 0 vdd_drive d6_source d6 INVx2_ASAP7_75t_L
Xd7 0 vdd_drive d7_source d7 INVx2_ASAP7_75t_L

* Select clocks behind kit inverters
* ck4 rises at 0 mod 250 ps, ck8 rises 31.25 ps later and ck2 at 187.5 ps mod 500 ps.
Vck2 ck2_source 0 pulse({vdd} 0 182.5p 10p 10p 240p 500p)
Vck2b ck2b_source 0 pulse(0 {vdd} 182.5p 10p 10p 240p 500p)
Vck4 ck4_source 0 pulse({vdd} 0 245p 10p 10p 115p 250p)
Vck4b ck4b_source 0 pulse(0 {vdd} 245p 10p 10p 115p 250p)
Vck8 ck8_source 0 pulse({vdd} 0 26.25p 10p 10p 52.5p 125p)
Vck8b ck8b_source 0 pulse(0 {vdd} 26.25p 10p 10p 52.5p 125p)
Xck2 0 vdd_drive ck2_source ck2 INVx4_ASAP7_75t_L
Xck2b 0 vdd_drive ck2b_source ck2b INVx4_ASAP7_75t_L
Xck4 0 vdd_drive ck4_source ck4 INVx4_ASAP7_75t_L
Xck4b 0 vdd_drive ck4b_source ck4b INVx4_ASAP7_75t_L
Xck8 0 vdd_drive ck8_source ck8 INVx4_ASAP7_75t_L
Xck8b 0 vdd_drive ck8b_source ck8b INVx4_ASAP7_75t_L

* Tree under test
Xtree d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2b ck4 ck4b ck8 ck8b out outb vdd 0 mux8

* Pre-driver gate load
Cout out 0 {3f*cscale}
Coutb outb 0 {3f*cscale}

* Time step and stop; a run shorter than 3 ns gives only the delays, which are measured by 0.9 ns
.param max_step=0.25p stop=3n
.csparam max_step={max_step}
.csparam stop={stop}

* Start from zero because the operating point of the whole tree does not converge at ss_cold
.tran {max_step} {stop} uic

.control
set num_threads=1
run
echo "progress: transient done"

* Sentinels so that a failed measure is caught
let rail = -1
let t_ck8 = -1
let t_sel = -1
let t_rise = -1
let t_low = -1
let t_high = -1
let t_fall_ck8 = -1
let t_fall = -1
let t_fall_high = -1
let t_fall_low = -1
let supply_avg = 1

meas tran rail avg v(vdd) from=0 to=1n
let half = rail / 2
let low_level = 0.2 * rail
let high_level = 0.8 * rail

* The first bit of word 1 (d7) rises from the last of word 0 (d0), and its second (d6) falls
meas tran t_ck8 when v(ck8)=half rise=1 td=770p
meas tran t_sel when v(xtree.sel8)=half rise=1 td=$&t_ck8
meas tran t_rise when v(out)=half rise=1 td=$&t_ck8
if rail < 0 or t_ck8 < 0 or t_sel < 0 or t_rise < 0
  echo "error: a delay measurement failed"
  quit 1
end
let launch = t_rise - t_ck8
let copy = t_sel - t_ck8
let launch_ps = launch * 1e12
let copy_ps = copy * 1e12
if stop < 2.9e-9
  echo "copy_delay_ps = $&copy_ps"
  echo "launch_delay_ps = $&launch_ps"
  quit 0
end
meas tran t_low when v(out)=low_level rise=1 td=$&t_ck8
meas tran t_high when v(out)=high_level rise=1 td=$&t_ck8
meas tran t_fall_ck8 when v(ck8)=half fall=1 td=$&t_ck8
meas tran t_fall when v(out)=half fall=1 td=$&t_fall_ck8
meas tran t_fall_high when v(out)=high_level fall=1 td=$&t_fall_ck8
meas tran t_fall_low when v(out)=low_level fall=1 td=$&t_fall_ck8
meas tran supply_avg avg i(Vdd) from=1n to=3n

if rail < 0 or t_ck8 < 0 or t_sel < 0 or t_rise < 0 or t_low < 0 or t_high < 0 or t_fall_ck8 < 0 or t_fall < 0 or t_fall_high < 0 or t_fall_low < 0 or supply_avg > 0
  echo "error: a measurement failed"
  quit 1
end

let edge = max(t_high - t_low, t_fall_low - t_fall_high) * 1e12
let power = -supply_avg * rail * 1e6

* Carry the timing into the linearized plot
let first_sample = t_ck8 - 8 * 62.5p + launch + 31.25p
set first_value = "$&first_sample"
set half_value = "$&half"
set launch_value = "$&launch_ps"
set copy_value = "$&copy_ps"
set edge_value = "$&edge"
set power_value = "$&power"

* Compare 40 bits at the centre of each output bit
linearize v(out) v(outb)
compose expected values 1 0 1 1 0 1 0 0 1 0 0 1 1 1 0 1 0 1 1 0 0 0 1 1 1 1 1 0 1 0 0 0 0 1 0 1 0 1 1 0
let step = max_step
let mismatches = 0
let k = 0
while k < 40
  let sample_time = $first_value + k * 62.5p
  let index = floor(sample_time / step + 0.5)
  let bit_out = v(out)[index] gt $half_value
  let bit_outb = v(outb)[index] lt $half_value
  if bit_out ne expected[k] or bit_outb ne expected[k]
    let mismatches = mismatches + 1
  end
  let k = k + 1
end
echo "progress: 40 bits compared"

echo "errors = $&mismatches"
echo "out_edge_ps = $edge_value"
echo "copy_delay_ps = $copy_value"
echo "launch_delay_ps = $launch_value"
echo "power_uw = $power_value"
quit 0
.endc
.end
