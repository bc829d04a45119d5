laksense crosstalk testbench
* ------------------------------------------------------------------------------
* crosstalk.sp : off-channel step during a held read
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
* Calibrate on channel 0, hold its first read with CLK stopped low at 11 us,
* then 2 us later step an aggressor by 200 mV through 2 pF onto the off pad
* SNS2.
.param ten   = 1.499u
.param tstep = 13.0u
.param tstop = 14.1u

VCLKR clk_raw  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  pwl(0 1 11.0u 1 11.001u 0)
BCLK  clk_src  0  V = v(clk_raw) * v(clk_gate)
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten} 0 {ten + 2n} {vdd})
REN   en_src   en   200
RSEL0 sel0  0  200
RSEL1 sel1  0  200

VAGG  agg_src  0  pwl(0 0 {tstep} 0 {tstep + 5n} 0.2)
RAGG  agg_src  agg  50
CAGG  agg      sns2  2p

* The 1 TOhm shunt on every node carries at most 1.3 pA. Without it two of
* 20 calibration runs on a second seed set stopped during the supply ramp
* or a trial with 'timestep too small'.
.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 10n {tstop} uic

.control
save v(out) v(done) v(vdd)
run
meas tran vsup find v(vdd) at=1u > /dev/null
let half = vsup / 2
let t_done = 0
meas tran t_done when v(done)=$&half rise=1 > /dev/null
if t_done gt 0
  meas tran v_before avg v(out) from=12.9e-6 to=13.0e-6 > /dev/null
  meas tran v_after  avg v(out) from=13.9e-6 to=14.0e-6 > /dev/null
  meas tran v_early  avg v(out) from=12.8e-6 to=12.9e-6 > /dev/null
  * subtract the hold's own drift over the same 1 us
  let drift = (v_before - v_early) * 10
  let xtalk = (v_after - v_before - drift) * 1000
  let drift_mv = drift * 1000
  echo "drift_mv = $&drift_mv"
  echo "xtalk_mv = $&xtalk"
else
  echo "DONE never rose"
end
.endc

.end
