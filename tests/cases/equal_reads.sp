laksense channel testbench with two equal reads
* ------------------------------------------------------------------------------
* equal_reads.sp : channel testbench variant, equal sensors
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
* As in the channel testbench, but sensor 1 keeps its 2.0 pF, so its second
* and third reads after DONE, which both follow a read, must give the same step.
.param ten   = 1.499u
.param tstop = 14.6u

VCLK  clk_src  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
RCLK  clk_src  clk  200
VGATE clk_gate 0  1
VEN   en_src   0  pwl(0 0 {ten - 1n} 0 {ten + 1n} {vdd})
REN   en_src   en   200
VSEL0 sel0_src 0  pwl(0 0 5.3u 0 5.302u {vdd})
RSEL0 sel0_src sel0  200
RSEL1 sel1  0  200

.options method=gear reltol=1e-3
.tran 2n {tstop} uic

.control
save v(out) v(done) v(drvpad) v(xch.xcore.drv) v(vdd)
run

let vsup = 0
meas tran vsup max v(vdd) > /dev/null
let half = vsup / 2

let cf = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let cf = cf + @c.xch.xcore.xamp.xc{$unit}.c1[capacitance]
end
let cs1 = @cs1[capacitance]

* ------------------------------------------------------------------------------
* three reads after DONE
* ------------------------------------------------------------------------------
let t_done = 0
meas tran t_done when v(done)=$&half rise=1 > /dev/null
let steps = vector(3)
let reads = 0
let t_look = t_done
if t_done gt 0
  repeat 3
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
        let steps[reads] = v_after - v_before
        let reads = reads + 1
      end
      let t_look = t_read
    end
  end
end

* ------------------------------------------------------------------------------
* difference, also as a share of the 0.2 pF step of the channel testbench
* ------------------------------------------------------------------------------
if reads eq 3
  let ideal_step = -vsup * 0.2e-12 / cf
  let first_mv   = steps[0] * 1000
  let second_mv  = steps[1] * 1000
  let third_mv   = steps[2] * 1000
  let diff_mv    = (steps[1] - steps[2]) * 1000
  let diff_pct   = (steps[1] - steps[2]) / ideal_step * 100
  let share      = steps[1] / (-vsup * cs1 / cf)
  echo "step_first_mv = $&first_mv"
  echo "step_second_mv = $&second_mv"
  echo "step_third_mv = $&third_mv"
  echo "read_share = $&share"
  echo "equal_difference_mv = $&diff_mv"
  echo "equal_difference_pct = $&diff_pct"
else
  echo "a read was not found"
end
.endc

.end
