laksense calibration range-end testbench
* ------------------------------------------------------------------------------
* range.sp : calibration and reads near both range ends
* ------------------------------------------------------------------------------

.include benches/channel_board.inc
.include benches/sar_logic.inc

* ==============================================================================
* Channel with offset fixture
* ==============================================================================
* A bench-only variant of the top level places VBAL between the DAC and the
* amplifier input. It moves the balance by 0.11 VDD, about 26 codes, so the
* search ends near code 6 with range_end = 0 and near code 58 with
* range_end = 1. The rows set range_end, one run for each end.
.subckt channel_offset sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS
XCORE sns0 sns1 sns2 sns3 drvpad out vp inp clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS  channel_core
VBAL  inp  vp  {0.11 * vdd * (1 - 2 * range_end)}
.ends channel_offset

XCH  sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+    clk_i en_i sel0_i sel1_i cmp
+    code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+    VDD 0  channel_offset
.include blocks/channel.spice

* ==============================================================================
* Sensor step
* ==============================================================================
* CADD joins sensor 0 while add is high and is parked at VSS while it is low.
* It changes only while the reset is closed or the channel is off.
CADD   drvpad  add_x  0.2p
SADD   add_x   sns0   add   0  sensor_switch
SPRK   add_x   0      addb  0  sensor_switch
BADDB  addb    0      V = 1 - v(add)
.model sensor_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ==============================================================================
* Stimulus
* ==============================================================================
* CLK rises at 0.5 us + n us and EN crosses mid-supply 1 ns before the rise
* at 1.5 us. After DONE the first read has CADD on sensor 0 and the second
* has not.
.param ten   = 1.499u
.param tstop = 12.6u

VCLK  clk_src  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  1
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten - 1n} 0 {ten + 1n} {vdd})
REN   en_src   en   200
RSEL0 sel0  0  200
RSEL1 sel1  0  200
VADD  add   0  pwl(0 1 11.7u 1 11.702u 0)

* The 1 TOhm shunt on every node carries at most 1.3 pA. Without it two of
* 20 calibration runs on a second seed set stopped during the supply ramp
* or a trial with 'timestep too small'.
.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 10n {tstop} uic

.control
save v(out) v(xch.vp) v(done) v(en) v(add) v(drvpad) v(xch.xcore.drv) v(vdd)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

let vsup = 0
meas tran vsup max v(vdd) > /dev/null
let half = vsup / 2

let cf = 16 * @c.xcfref.c1[capacitance]
let cadd  = @cadd[capacitance]
let ideal = -vsup / cf

* ------------------------------------------------------------------------------
* calibration
* ------------------------------------------------------------------------------
let t_from = 0
let t_done = 0
let in_window = 0
meas tran t_from when v(en)=$&half rise=1 > /dev/null
if t_from gt 0
  meas tran t_done when v(done)=$&half rise=1 from=$&t_from > /dev/null
end
if t_done gt 0
  let cal_us = (t_done - t_from) * 1e6
  let t_a    = t_done + 0.40e-6
  let t_dc   = t_done + 0.45e-6
  let t_stb  = t_done - 0.505e-6
  meas tran v_dc avg v(out) from=$&t_a to=$&t_dc > /dev/null
  meas tran vp_dc find v(xch.vp) at=$&t_dc > /dev/null
  meas tran vp_stb find v(xch.vp) at=$&t_stb > /dev/null
  meas tran b5 find v(code5) at=$&t_dc > /dev/null
  meas tran b4 find v(code4) at=$&t_dc > /dev/null
  meas tran b3 find v(code3) at=$&t_dc > /dev/null
  meas tran b2 find v(code2) at=$&t_dc > /dev/null
  meas tran b1 find v(code1) at=$&t_dc > /dev/null
  meas tran b0 find v(code0) at=$&t_dc > /dev/null
  let code  = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let dc_mv = (v_dc - 0.625 * vsup) * 1000
  let vp_mv = (vp_stb - vp_dc - (1 - (b0 gt half)) * vsup / 240) * 1000
  if abs(dc_mv) le 20
    let in_window = 1
  end
  echo "end_dc_error_mv = $&dc_mv"
  echo "end_cal_time_us = $&cal_us"
  echo "end_vp_settle_mv = $&vp_mv"
  echo "end_code = $&code"

* ------------------------------------------------------------------------------
* two reads after DONE, with and without CADD
* ------------------------------------------------------------------------------
  let steps = vector(2)
  let read = 0
  let t_look = t_done
  repeat 2
    let t_drv = 0
    let t_e50 = 0
    meas tran t_drv when v(xch.xcore.drv)=$&half rise=1 from=$&t_look > /dev/null
    if t_drv gt 0
      meas tran t_e50 when v(drvpad)=$&half rise=1 from=$&t_drv > /dev/null
    end
    if t_e50 gt 0
      let t_flat   = t_drv - 10e-9
      let t_half   = t_drv - 5e-9
      let t_read   = t_e50 + 400e-9
      let v_start  = -1
      let v_middle = -1
      let v_end    = -1
      let v_before = -1
      let v_after  = -1
      meas tran v_start find v(out) at=$&t_flat > /dev/null
      meas tran v_middle find v(out) at=$&t_half > /dev/null
      meas tran v_end find v(out) at=$&t_drv > /dev/null
      if (v_start gt 0) & (v_middle gt 0) & (v_end gt 0)
        let v_before = (v_start + v_middle + v_end) / 3
      end
      meas tran v_after find v(out) at=$&t_read > /dev/null
      if (v_before gt 0) & (v_after gt 0)
        let steps[read] = v_after - v_before
        let read = read + 1
      end
      let t_look = t_read
    end
  end
  meas tran add_first find v(add) at=$&t_done > /dev/null
  if (read eq 2) & (add_first gt 0.5)
    let transfer = ((steps[0] - steps[1]) / cadd / ideal - 1) * 100
    let step_first = steps[0] * 1000
    let step_second = steps[1] * 1000
    echo "steps $&step_first and $&step_second mV"
    echo "end_transfer_error_pct = $&transfer"
  else
    echo "a read was not found, or CADD was off in the first read"
  end
else
  echo "DONE never rose"
end
echo "end_in_window = $&in_window"
.endc

.end
