laksense calibration testbench
* ------------------------------------------------------------------------------
* calibration.sp : SAR calibration at both EN phases
* ------------------------------------------------------------------------------

.include benches/channel_board.inc
.include benches/sar_logic.inc

* ==============================================================================
* Channel
* ==============================================================================
XCH  sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+    clk_i en_i sel0_i sel1_i cmp
+    code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+    VDD 0  channel
.include blocks/channel.spice

* ==============================================================================
* Stimulus
* ==============================================================================
* CLK rises at 0.5 us + n us. EN crosses mid-supply 1 ns before the rise at
* 1.5 us, falls at 10.6 us, and crosses again 1 ns after the rise at 12.5 us,
* so one run calibrates at both phases and the second starts from the off
* state.
.param ten1  = 1.499u
.param ten2  = 12.501u
.param toff  = 10.6u
.param tstop = 22.6u

VCLK  clk_src  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  1
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten1 - 1n} 0 {ten1 + 1n} {vdd} {toff} {vdd} {toff + 2n} 0
+                      {ten2 - 1n} 0 {ten2 + 1n} {vdd})
REN   en_src   en   200
RSEL0 sel0  0  200
RSEL1 sel1  0  200

* The 1 TOhm shunt on every node carries at most 1.3 pA. Without it two of
* 20 calibration runs on a second seed set stopped during the supply ramp
* or a trial with 'timestep too small'.
.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 10n {tstop} uic

.control
save v(out) v(xch.vp) v(xch.xcore.tap) v(done) v(en) v(strobe) v(cmp) v(vdd)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

let vsup = 0
meas tran vsup max v(vdd) > /dev/null
let half = vsup / 2

let worst_dc   = 0
let worst_time = 0
let worst_vp   = 0
let worst_code = -1
let all_in     = 1
let found      = 0
let trip_low   = -1
let trip_high  = 1
let low_seen   = 0
let high_seen  = 0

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

    * OUT minus tap just before each strobe, and the decision it gave
    let trial = 1
    let t_last = 0
    repeat 6
      let t_strobe = 0
      meas tran t_strobe when v(strobe)=$&half rise=$&trial from=$&t_from > /dev/null
      if t_strobe gt 0
        let t_look = t_strobe - 1e-9
        let t_held = t_strobe + 200e-9
        meas tran out_look find v(out) at=$&t_look > /dev/null
        meas tran tap_look find v(xch.xcore.tap) at=$&t_look > /dev/null
        meas tran cmp_held find v(cmp) at=$&t_held > /dev/null
        let diff_mv = (out_look - tap_look) * 1000
        let above = cmp_held gt half
        echo "phase $&index trial $&trial: OUT minus tap $&diff_mv mV, decision $&above"
        if above
          if (high_seen eq 0) | (diff_mv lt trip_high)
            let trip_high = diff_mv
          end
          let high_seen = 1
        else
          if (low_seen eq 0) | (diff_mv gt trip_low)
            let trip_low = diff_mv
          end
          let low_seen = 1
        end
        let t_last = t_strobe
      end
      let trial = trial + 1
    end

    let cal_us = (t_done - t_from) * 1e6
    let t_a    = t_done + 0.40e-6
    let t_dc   = t_done + 0.45e-6
    let t_stb  = t_last - 1e-9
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
    echo "phase $&index: cal_time $&cal_us us, dc error $&dc_mv mV, code $&code, vp settling $&vp_mv mV"
    if abs(dc_mv) ge abs(worst_dc)
      let worst_dc   = dc_mv
      let worst_code = code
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
    if t_last gt 0
      let found = found + 1
    end
  else
    echo "phase $&index: DONE never rose"
    let all_in = 0
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* worse of the two phases
* ------------------------------------------------------------------------------
if found eq 2
  echo "dc_error_mv = $&worst_dc"
  echo "cal_time_us = $&worst_time"
  echo "code = $&worst_code"
  echo "vp_settle_mv = $&worst_vp"
end
if (low_seen eq 1) & (high_seen eq 1)
  echo "trip_min_mv = $&trip_low"
  echo "trip_max_mv = $&trip_high"
end
echo "in_window = $&all_in"
.endc

.end
