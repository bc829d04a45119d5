laksense channel testbench
* ------------------------------------------------------------------------------
* channel.sp : calibration, round-robin reads, supply and droop
* ------------------------------------------------------------------------------

.include benches/channel_board.inc
.include benches/sar_logic.inc

* ==============================================================================
* Stimulus
* ==============================================================================
* EN crosses mid-supply 1 ns before the CLK rise at 1.5 us, so DONE rises at
* the fall at 10 us. SEL moves at three points of the cycle: to channel 1
* during calibration (300 ns into CLK low, taken once DONE is high), to
* channel 0 200 ns into CLK high, and to channel 2 60 ns before a fall. The
* first reads after the changes start at 12, 15 and 18 us, and CLK stops low
* in the last one, which holds it for droop.
.param ten   = 1.499u
.param tstop = 28.6u

VCLKR clk_raw  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  pwl(0 1 18.0u 1 18.001u 0)
BCLK  clk_src  0  V = v(clk_raw) * v(clk_gate)
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten - 1n} 0 {ten + 1n} {vdd})
REN   en_src   en   200
VSEL0 sel0_src 0  pwl(0 0 5.3u 0 5.302u {vdd} 12.7u {vdd} 12.702u 0)
VSEL1 sel1_src 0  pwl(0 0 15.94u 0 15.942u {vdd})
RSEL0 sel0_src sel0  200
RSEL1 sel1_src sel1  200

* the channel joins vp and the amplifier input here
RJOIN inp vp 1m

.options method=trap reltol=1e-3
.tran 2n {tstop} uic

.control
save v(out) v(vp) v(done) v(drvpad) v(xch.sum) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(VSUP) v(vdd)
run

meas tran vsup find v(vdd) at=1u > /dev/null
let half = vsup / 2
let ok   = 1

* ------------------------------------------------------------------------------
* feedback capacitance at this corner
* ------------------------------------------------------------------------------
let cf = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let cf = cf + @c.xch.xamp.xc{$unit}.c1[capacitance]
end
let cf_pf = cf * 1e12
echo "cf_pf = $&cf_pf"
echo "cs_step_pf = 0.2"

* ------------------------------------------------------------------------------
* calibration
* ------------------------------------------------------------------------------
let t_done = 0
meas tran t_done when v(done)=$&half rise=1 > /dev/null
if t_done eq 0
  echo "DONE never rose"
  let ok = 0
  let t_done = 10e-6
end
let t_dc = t_done + 0.45e-6
let t_a  = t_done + 0.40e-6
meas tran v_dc avg v(out) from=$&t_a to=$&t_dc > /dev/null
meas tran b5 find v(code5) at=$&t_dc > /dev/null
meas tran b4 find v(code4) at=$&t_dc > /dev/null
meas tran b3 find v(code3) at=$&t_dc > /dev/null
meas tran b2 find v(code2) at=$&t_dc > /dev/null
meas tran b1 find v(code1) at=$&t_dc > /dev/null
meas tran b0 find v(code0) at=$&t_dc > /dev/null
let code  = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let dc_mv = (v_dc - 0.625 * vsup) * 1000
echo "code = $&code"
echo "dc_error_mv = $&dc_mv"
if code eq 0
  let ok = 0
end
if code eq 63
  let ok = 0
end
if abs(dc_mv) gt 50
  let ok = 0
end

* ------------------------------------------------------------------------------
* first read after each change: ch1 (2.2 pF), ch0 and ch2 (2.0 pF)
* ------------------------------------------------------------------------------
let starts  = vector(3)
let starts[0] = 12.0e-6
let starts[1] = 15.0e-6
let starts[2] = 18.0e-6
let steps   = vector(3)
let t_edges = vector(3)
let settle_worst = 100
let reads = 0
let index = 0
let lo2 = 0.02 * vsup
repeat 3
  let t_from = starts[index]
  let t_e50 = 0
  meas tran t_e50 when v(drvpad)=$&half rise=1 from=$&t_from > /dev/null
  if t_e50 eq 0
    echo "read $&index: plate never rose"
    let ok = 0
  else
    let t_read = t_e50 + 400e-9
    * OUT moves about 30 mV/ns here, so it is read at the crossing itself
    * rather than at a time rounded by the control language
    meas tran v_before find v(out) when v(drvpad)=$&lo2 rise=1 from=$&t_from > /dev/null
    meas tran v_after find v(out) at=$&t_read > /dev/null
    meas tran v_plate find v(drvpad) at=$&t_read > /dev/null
    let steps[index] = v_after - v_before
    let t_edges[index] = t_e50
    let settle = v_plate / vsup * 100
    if settle lt settle_worst
      let settle_worst = settle
    end
    let reads = reads + 1
    let step_now = steps[index] * 1000
    echo "read $&index: step $&step_now mV, plate at $&settle % of VDD"
  end
  let index = index + 1
end
let steps_mv = steps * 1000

* transfer from a 0.2 pF change, both pairs around the 2.2 pF read
let ideal    = -vsup / cf
let slope_a  = (steps[0] - steps[1]) / 0.2e-12
let slope_b  = (steps[0] - steps[2]) / 0.2e-12
let err_a    = (slope_a / ideal - 1) * 100
let err_b    = (slope_b / ideal - 1) * 100
let transfer = err_a
if abs(err_b) gt abs(err_a)
  let transfer = err_b
end

* function: two reads on different channels each move OUT by 50 to 150 %
let share1 = steps[0] / (-vsup * 2.2e-12 / cf)
let share0 = steps[1] / (-vsup * 2.0e-12 / cf)
if share0 lt 0.5
  let ok = 0
end
if share0 gt 1.5
  let ok = 0
end
if share1 lt 0.5
  let ok = 0
end
if share1 gt 1.5
  let ok = 0
end

* ------------------------------------------------------------------------------
* plate, sum node, supply and droop
* ------------------------------------------------------------------------------
meas tran sum_peak max v(xch.sum) from=11e-6 to=18.5e-6 > /dev/null
meas tran i_avg avg i(VSUP) from=15e-6 to=17e-6 > /dev/null
let idd = -i_avg * 1e6
let t_hold0 = t_edges[2] + 400e-9
let t_hold1 = t_edges[2] + 10.4e-6
meas tran v_hold0 find v(out) at=$&t_hold0 > /dev/null
meas tran v_hold1 find v(out) at=$&t_hold1 > /dev/null
let droop = (v_hold1 - v_hold0) * 1000

if reads eq 3
  echo "read_share_ch1 = $&share1"
  echo "read_share_ch0 = $&share0"
  echo "transfer_error_ch0_pct = $&err_a"
  echo "transfer_error_ch2_pct = $&err_b"
  echo "transfer_error_pct = $&transfer"
  echo "drv_settle_pct = $&settle_worst"
  echo "sum_peak_v = $&sum_peak"
  echo "idd_ua = $&idd"
  echo "droop_mv = $&droop"
end
echo "function_ok = $&ok"

* waveforms for the datasheet's figures
wrdata channel_waves.txt v(out) v(vp) v(drvpad) v(done)
.endc

.end
