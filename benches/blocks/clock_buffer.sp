clock buffer bench

* Supplies
Vdd vdd 0 {vdd}
Vsmall vdd_small 0 {vdd}
Vload vdd_load 0 {vdd}

* Forwarded clock after the channel
Vcp srcp 0 sin(0.45 0.0375 8g 0 0 0)
Vcn srcn 0 sin(0.45 0.0375 8g 0 0 180)
Rsp srcp inp {100*rscale}
Rsn srcn inn {100*rscale}

* Margin case at 80 mVppd
Vsp smallp 0 sin(0.45 0.02 8g 0 0 0)
Vsn smalln 0 sin(0.45 0.02 8g 0 0 180)
Rmp smallp inp_small {100*rscale}
Rmn smalln inn_small {100*rscale}

* Buffers under test
Xbuffer inp inn clk clkb vdd 0 clock_buffer
Xsmall inp_small inn_small clk_small clkb_small vdd_small 0 clock_buffer

* Slicers on both edges and the clock divider
* The slicer inputs sit at a fixed 0.45 V, so only their clock pins load the buffer.
Vsense sense 0 0.45
Xslicer sense sense clk 0 0 0 0 0 0 q qb vdd_load 0 slicer
Xslicerb sense sense clkb 0 0 0 0 0 0 qe qeb vdd_load 0 slicer
Xdivider clk clkb clk4 clk2 vdd_load 0 clock_divider
Xslicer_small sense sense clk_small 0 0 0 0 0 0 qs qsb vdd_load 0 slicer
Xslicerb_small sense sense clkb_small 0 0 0 0 0 0 qse qseb vdd_load 0 slicer
Xdivider_small clk_small clkb_small clk4_small clk2_small vdd_load 0 clock_divider

* Time step and stop; the delay is measured by 2.2 ns and the power from 1 ns to the stop
.param max_step=0.5p stop=3n
.csparam stop={stop}

* Start from zero because the divider flip-flops leave no unique operating point
.tran {max_step} {stop} uic

.control
set num_threads=1
run
echo "progress: transient done"

let vin = v(inp) - v(inn)
let vin_small = v(inp_small) - v(inn_small)

* Sentinels so that a failed measure is caught
let t_in = -1
let t_clk = -1
let t_clk_fall = -1
let t_clk_next = -1
let t_clkb = -1
let t_in_small = -1
let t_clk_small = -1
let supply_avg = 1
let rail = -1

meas tran rail avg v(vdd) from=0 to=1n
let half = rail / 2

meas tran t_in when vin=0 rise=16
meas tran t_clk when v(clk)=half rise=1 td=$&t_in
let t_from = t_clk - 30p
meas tran t_clkb when v(clkb)=half fall=1 td=$&t_from
meas tran t_clk_fall when v(clk)=half fall=1 td=$&t_clk
meas tran t_clk_next when v(clk)=half rise=1 td=$&t_clk_fall
meas tran t_in_small when vin_small=0 rise=16
meas tran t_clk_small when v(clk_small)=half rise=1 td=$&t_in_small
meas tran supply_avg avg i(Vdd) from=1n to=$&stop

if rail < 0 or t_in < 0 or t_clk < 0 or t_clk_fall < 0 or t_clk_next < 0 or t_clkb < 0 or t_in_small < 0 or t_clk_small < 0 or supply_avg > 0
  echo "error: a measurement failed"
  quit 1
end

let delay = (t_clk - t_in) * 1e12
let high_time = t_clk_fall - t_clk
let low_time = t_clk_next - t_clk_fall
let duty = abs(high_time - low_time) / 2 * 1e12
let skew = abs(t_clkb - t_clk) * 1e12
let delay_small = (t_clk_small - t_in_small) * 1e12
let power = -supply_avg * rail * 1e6

echo "delay_ps = $&delay"
echo "duty_error_ps = $&duty"
echo "skew_ps = $&skew"
echo "delay_small_ps = $&delay_small"
echo "power_uw = $&power"
quit 0
.endc
.end
