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
* search ends near code 6 in the first enable and near code 58 in the second.
.subckt channel_offset sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS
XCORE sns0 sns1 sns2 sns3 drvpad out vp inp clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS  channel_core
VBAL  inp  vp  pwl(0 {0.11 * vdd} 13.0u {0.11 * vdd} 13.1u {-0.11 * vdd})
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
* CLK rises at 0.5 us + n us. EN crosses mid-supply 1 ns before the rise at
* 1.5 us, falls at 12.6 us, and crosses again 1 ns after the rise at 14.5 us.
* After each DONE the first read has CADD on sensor 0 and the second has not.
.param ten1  = 1.499u
.param ten2  = 14.501u
.param toff  = 12.6u
.param tstop = 26.6u

VCLK  clk_src  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  1
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten1 - 1n} 0 {ten1 + 1n} {vdd} {toff} {vdd} {toff + 2n} 0
+                      {ten2 - 1n} 0 {ten2 + 1n} {vdd})
REN   en_src   en   200
RSEL0 sel0  0  200
RSEL1 sel1  0  200
VADD  add   0  pwl(0 1 11.7u 1 11.702u 0 13.5u 0 13.502u 1 25.7u 1 25.702u 0)

.options method=gear reltol=1e-3
.tran 4n {tstop} uic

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

let worst_dc   = 0
let worst_time = 0
let worst_vp   = 0
let all_in     = 1
let found      = 0
let code_ends  = vector(2)
let transfers  = vector(2)
let read_pairs = 0

* EN rises, from the pin
let t_en = vector(2)
let t_mark = 0
meas tran t_mark when v(en)=$&half rise=1 > /dev/null
let t_en[0] = t_mark
let t_mark = 0
meas tran t_mark when v(en)=$&half rise=2 > /dev/null
let t_en[1] = t_mark

* ------------------------------------------------------------------------------
* figures of each enable
* ------------------------------------------------------------------------------
let index = 0
repeat 2
  let t_from = t_en[index]
  let t_done = 0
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
    echo "end $&index: cal_time $&cal_us us, dc error $&dc_mv mV, code $&code, vp settling $&vp_mv mV"
    if abs(dc_mv) ge abs(worst_dc)
      let worst_dc = dc_mv
    end
    if cal_us gt worst_time
      let worst_time = cal_us
    end
    if abs(vp_mv) gt abs(worst_vp)
      let worst_vp = vp_mv
    end
    if abs(dc_mv) gt 20
      let all_in = 0
    end
    let code_ends[index] = code
    let found = found + 1

    * two reads after DONE, with and without CADD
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
        let t_read   = t_e50 + 400e-9
        let v_before = -1
        let v_after  = -1
        meas tran v_before avg v(out) from=$&t_flat to=$&t_drv > /dev/null
        meas tran v_after find v(out) at=$&t_read > /dev/null
        if (v_before gt 0) & (v_after gt 0)
          let steps[read] = v_after - v_before
          let read = read + 1
        end
        let t_look = t_read
      end
    end
    if read eq 2
      meas tran add_first find v(add) at=$&t_done > /dev/null
      if add_first gt 0.5
        let transfers[index] = ((steps[0] - steps[1]) / cadd / ideal - 1) * 100
        let read_pairs = read_pairs + 1
        let step_first = steps[0] * 1000
        let step_second = steps[1] * 1000
        echo "end $&index: steps $&step_first and $&step_second mV"
      else
        echo "end $&index: CADD was off in the first read"
      end
    else
      echo "end $&index: a read was not found"
    end
  else
    echo "end $&index: DONE never rose"
    let all_in = 0
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* worse of the two ends
* ------------------------------------------------------------------------------
if found eq 2
  let code_first = code_ends[0]
  let code_second = code_ends[1]
  echo "end_dc_error_mv = $&worst_dc"
  echo "end_cal_time_us = $&worst_time"
  echo "end_vp_settle_mv = $&worst_vp"
  echo "code_low_end = $&code_first"
  echo "code_high_end = $&code_second"
end
if read_pairs eq 2
  let transfer_low = transfers[0]
  let transfer_high = transfers[1]
  let transfer_worst = transfer_low
  if abs(transfer_high) gt abs(transfer_low)
    let transfer_worst = transfer_high
  end
  echo "end_transfer_error_low_pct = $&transfer_low"
  echo "end_transfer_error_high_pct = $&transfer_high"
  echo "end_transfer_error_pct = $&transfer_worst"
end
echo "end_in_window = $&all_in"
.endc

.end
