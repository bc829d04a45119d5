laksense channel testbench
* ------------------------------------------------------------------------------
* channel.sp : calibration, reads on one pad and across pads, droop
* ------------------------------------------------------------------------------

.include benches/channel_board.inc

* ==============================================================================
* Logic
* ==============================================================================
* The SAR runs in Icarus through d_cosim, or with logic_cells = 1 as its
* synthesised netlist of kit cells (make supply), which costs about 3.5 times
* the CPU time of the run and is kept for the supply current record.
* ngspice applies .options in both branches of an .if, so the gate-level
* options are set in the control section.
.param  logic_cells = 0
.param  gate_level  = {logic_cells}
.csparam gate_level = {gate_level}
.if (gate_level == 1)
.include benches/sar_cells.inc
.else
.include benches/sar_logic.inc
.endif

* ==============================================================================
* Channel
* ==============================================================================
XCH  sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+    clk_i en_i sel0_i sel1_i cmp
+    code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+    VDD 0  channel
.include blocks/channel.spice

* ==============================================================================
* Sensor step
* ==============================================================================
* CADD joins sensor 1 while add is high and is parked at VSS while it is low.
* It changes only while the reset is closed, so its charge never reaches a read.
CADD   drvpad  add_x  0.2p
SADD   add_x   sns1   add   0  sensor_switch
SPRK   add_x   0      addb  0  sensor_switch
BADDB  addb    0      V = 1 - v(add)
.model sensor_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ==============================================================================
* Stimulus
* ==============================================================================
* EN crosses mid-supply 1 ns before a CLK rise. SEL moves to channel 1 during
* calibration (taken once DONE is high), back to channel 0 200 ns into CLK
* high, and to channel 2 60 ns before a fall. Sensor 1 loses CADD between its
* second and third read. CLK stops low in the first read of channel 2, which
* holds it for droop.
.param ten   = 1.499u
.param tstop = 29.6u

VCLKR clk_raw  0  pulse(0 {vdd} 0.499u 2n 2n 498n 1u)
VGATE clk_gate 0  pwl(0 1 19.0u 1 19.001u 0)
BCLK  clk_src  0  V = v(clk_raw) * v(clk_gate)
RCLK  clk_src  clk  200
VEN   en_src   0  pwl(0 0 {ten - 1n} 0 {ten + 1n} {vdd})
REN   en_src   en   200
VSEL0 sel0_src 0  pwl(0 0 5.3u 0 5.302u {vdd} 13.7u {vdd} 13.702u 0)
VSEL1 sel1_src 0  pwl(0 0 16.94u 0 16.942u {vdd})
RSEL0 sel0_src sel0  200
RSEL1 sel1_src sel1  200
VADD  add      0  pwl(0 1 13.6u 1 13.602u 0)

* The 1 TOhm shunt on every node carries at most 1.3 pA. Without it two of
* 20 calibration runs on a second seed set stopped during the supply ramp
* or a trial with 'timestep too small'.
.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 10n {tstop} uic

.control
save v(out) v(xch.vp) v(done) v(drvpad) v(xch.xcore.drv) v(xch.xcore.sum) v(clk)
save v(xch.xcore.sel0m) v(xch.xcore.sel1m) v(xch.xcore.rst) v(add) i(VSUP) v(vdd)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xch.xcore.tap) v(strobe)
* The kit cells' node charges (1 to 3 fC) lie below the default chgtol of
* 10 fC, so their edges never shortened the step. Newton then met the flops
* switching within one step, went to NaN, and every shorter retry stayed NaN
* down to 1e-20 s ('timestep too small' at drvpad, the first free node).
* With 1e-16 the slow corners still stopped at the SEL change at 17 us.
if gate_level eq 1
  save i(VLOGIC)
  option chgtol=1e-17
end
run

let vsup = 0
meas tran vsup max v(vdd) > /dev/null
let half = vsup / 2
let ok   = 1

* ------------------------------------------------------------------------------
* capacitances at this corner
* ------------------------------------------------------------------------------
let cf = 16 * @c.xcfref.c1[capacitance]
let cs0  = @cs0[capacitance]
let cs1  = @cs1[capacitance]
let cs2  = @cs2[capacitance]
let cadd = @cadd[capacitance]
let cf_pf   = cf * 1e12
let step_pf = cadd * 1e12
echo "cf_pf = $&cf_pf"
echo "cs_step_pf = $&step_pf"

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
* read starts, from the stimulus edges
* ------------------------------------------------------------------------------
* Reads 0 and 1 are the first two after DONE (channel 1 with CADD) and read 2
* the first after CADD leaves, so reads 1 and 2 both follow a read. Reads 3
* and 4 are the first after the mux's own select moves to channel 0 and to
* channel 2, and so follow a reset-only cycle, as read 0 does.
let marks = vector(5)
let marks[0] = t_done
let t_mark = 0
meas tran t_mark when v(xch.xcore.drv)=$&half rise=1 from=$&t_done > /dev/null
if t_mark gt 0
  let marks[1] = t_mark + 0.2e-6
end
let t_mark = 0
meas tran t_mark when v(add)=0.5 fall=1 > /dev/null
let marks[2] = t_mark
let t_mark = 0
meas tran t_mark when v(xch.xcore.sel0m)=$&half fall=1 from=$&t_done > /dev/null
let marks[3] = t_mark
let t_mark = 0
meas tran t_mark when v(xch.xcore.sel1m)=$&half rise=1 from=$&t_done > /dev/null
let marks[4] = t_mark

let steps   = vector(5)
let t_edges = vector(5)
let t_drvs  = vector(5)
let settle_worst = 100
let reads = 0
let index = 0
repeat 5
  let t_from = marks[index]
  let t_drv = 0
  let t_e50 = 0
  if t_from gt 0
    meas tran t_drv when v(xch.xcore.drv)=$&half rise=1 from=$&t_from > /dev/null
  end
  if t_drv gt 0
    meas tran t_e50 when v(drvpad)=$&half rise=1 from=$&t_drv > /dev/null
  end
  if t_e50 eq 0
    echo "read $&index: plate never rose"
    let ok = 0
  else
    * OUT moves fast once the plate does, so its start is the mean of three
    * points over the 10 ns before the plate driver switches. An average
    * over the window can find no time point in it at the 10 ns step limit.
    let t_flat = t_drv - 10e-9
    let t_half = t_drv - 5e-9
    let t_read = t_e50 + 400e-9
    let v_start  = -1
    let v_middle = -1
    let v_end    = -1
    let v_before = -1
    let v_after  = -1
    let v_plate  = -1
    meas tran v_start find v(out) at=$&t_flat > /dev/null
    meas tran v_middle find v(out) at=$&t_half > /dev/null
    meas tran v_end find v(out) at=$&t_drv > /dev/null
    if (v_start gt 0) & (v_middle gt 0) & (v_end gt 0)
      let v_before = (v_start + v_middle + v_end) / 3
    end
    meas tran v_after find v(out) at=$&t_read > /dev/null
    meas tran v_plate find v(drvpad) at=$&t_read > /dev/null
    if (v_before lt 0) | (v_after lt 0) | (v_plate lt 0)
      echo "read $&index: a level was not found"
      let ok = 0
    else
      let steps[index] = v_after - v_before
      let t_edges[index] = t_e50
      let t_drvs[index] = t_drv
      let settle = v_plate / vsup * 100
      if settle lt settle_worst
        let settle_worst = settle
      end
      let reads = reads + 1
      let step_now = steps[index] * 1000
      let t_now = t_e50 * 1e6
      echo "read $&index: plate at $&t_now us, step $&step_now mV, plate at $&settle % of VDD"
    end
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* transfer and read gain
* ------------------------------------------------------------------------------
* Same pad from reads 1 and 2, across pads from read 0 against reads 3 and 4.
let ideal    = -vsup / cf
let err_pad  = ((steps[1] - steps[2]) / cadd / ideal - 1) * 100
let err_ch0  = ((steps[0] - steps[3]) / (cs1 + cadd - cs0) / ideal - 1) * 100
let err_ch2  = ((steps[0] - steps[4]) / (cs1 + cadd - cs2) / ideal - 1) * 100
let transfer = err_pad
if abs(err_ch0) gt abs(transfer)
  let transfer = err_ch0
end
if abs(err_ch2) gt abs(transfer)
  let transfer = err_ch2
end

* each read against -VDD Cs/Cf with this bench's own sensor
let sensors = vector(5)
let sensors[0] = cs1 + cadd
let sensors[1] = cs1 + cadd
let sensors[2] = cs1
let sensors[3] = cs0
let sensors[4] = cs2
let shares = steps / (ideal * sensors)
let index = 0
repeat 5
  if shares[index] lt 0.5
    let ok = 0
  end
  if shares[index] gt 1.5
    let ok = 0
  end
  let index = index + 1
end
let share_first  = shares[0]
let share_second = shares[1]
let share_small  = shares[2]
let share_ch0    = shares[3]
let share_ch2    = shares[4]

* read gain of channel 2 against channel 0, equal sensors and history
let gain_diff = (shares[4] / shares[3] - 1) * 100

* ------------------------------------------------------------------------------
* OUT and vp over a read without the plate
* ------------------------------------------------------------------------------
* The cycle that raises DONE releases the reset but keeps the plate low. Over
* the same span as read 0, OUT then moves by the release settling alone.
let t_rel0 = 0
let t_rel_done = 0
let t_search = t_drvs[0] - 0.2e-6
let t_done_early = t_done - 50e-9
meas tran t_rel0 when v(xch.xcore.rst)=$&half fall=1 from=$&t_search > /dev/null
meas tran t_rel_done when v(xch.xcore.rst)=$&half fall=1 from=$&t_done_early > /dev/null
let drift_found = 0
if (t_rel0 gt 0) & (t_rel_done gt 0) & (reads eq 5)
  let t_quiet1 = t_rel_done + t_drvs[0] - t_rel0
  let t_quiet0 = t_quiet1 - 10e-9
  let t_quiet2 = t_rel_done + t_edges[0] - t_rel0 + 400e-9
  let t_flat0 = t_drvs[0] - 10e-9
  let t_flat1 = t_drvs[0]
  let t_read0 = t_edges[0] + 400e-9
  let t_quiet_half = t_quiet1 - 5e-9
  let t_flat_half = t_flat1 - 5e-9
  meas tran quiet_start find v(out) at=$&t_quiet0 > /dev/null
  meas tran quiet_middle find v(out) at=$&t_quiet_half > /dev/null
  meas tran quiet_end find v(out) at=$&t_quiet1 > /dev/null
  let quiet_before = (quiet_start + quiet_middle + quiet_end) / 3
  meas tran quiet_after find v(out) at=$&t_quiet2 > /dev/null
  meas tran vp_start find v(xch.vp) at=$&t_flat0 > /dev/null
  meas tran vp_middle find v(xch.vp) at=$&t_flat_half > /dev/null
  meas tran vp_end find v(xch.vp) at=$&t_flat1 > /dev/null
  let vp_before = (vp_start + vp_middle + vp_end) / 3
  meas tran vp_after find v(xch.vp) at=$&t_read0 > /dev/null
  let drift_mv = (quiet_after - quiet_before) * 1000
  let vp_shift_mv = (vp_after - vp_before) * 1000
  let drift_found = 1
end

* ------------------------------------------------------------------------------
* plate, sum node, supply, lowest OUT and droop
* ------------------------------------------------------------------------------
let t_peak0 = t_edges[0] - 0.5e-6
let t_peak1 = t_edges[4] + 0.5e-6
let sum_peak = -1
let out_min  = 99
meas tran sum_peak max v(xch.xcore.sum) from=$&t_peak0 to=$&t_peak1 > /dev/null
meas tran out_min min v(out) > /dev/null

* two clock periods from the CLK fall that starts the first read on channel 0
let t_w0 = 0
let t_w1 = 0
let t_search = t_edges[3] - 0.2e-6
meas tran t_w0 when v(clk)=$&half fall=1 from=$&t_search > /dev/null
meas tran t_w1 when v(clk)=$&half fall=3 from=$&t_search > /dev/null
let idd_found = 0
if t_w0 gt 0
  if t_w1 gt t_w0
    meas tran i_avg avg i(VSUP) from=$&t_w0 to=$&t_w1 > /dev/null
    let idd = -i_avg * 1e6
    let idd_found = 1
    if gate_level eq 1
      meas tran i_logic avg i(VLOGIC) from=$&t_w0 to=$&t_w1 > /dev/null
      let idd_logic = i_logic * 1e6
    end
  end
end

let t_hold0 = t_edges[4] + 400e-9
let t_hold1 = t_edges[4] + 10.4e-6
let v_hold0 = -1
let v_hold1 = -1
meas tran v_hold0 find v(out) at=$&t_hold0 > /dev/null
meas tran v_hold1 find v(out) at=$&t_hold1 > /dev/null
let droop = (v_hold1 - v_hold0) * 1000

if reads eq 5
  echo "read_share_ch1_first = $&share_first"
  echo "read_share_ch1_second = $&share_second"
  echo "read_share_ch1_small = $&share_small"
  echo "read_share_ch0 = $&share_ch0"
  echo "read_share_ch2 = $&share_ch2"
  echo "gain_difference_pct = $&gain_diff"
  echo "transfer_error_pad_pct = $&err_pad"
  echo "transfer_error_ch0_pct = $&err_ch0"
  echo "transfer_error_ch2_pct = $&err_ch2"
  echo "transfer_error_pct = $&transfer"
  echo "drv_settle_pct = $&settle_worst"
  if sum_peak gt 0
    echo "sum_peak_v = $&sum_peak"
  end
  if (v_hold0 gt 0) & (v_hold1 gt 0)
    echo "droop_mv = $&droop"
  end
  if idd_found eq 1
    echo "idd_ua = $&idd"
    if gate_level eq 1
      echo "idd_logic_ua = $&idd_logic"
    end
  end
end
if drift_found eq 1
  echo "release_drift_mv = $&drift_mv"
  echo "vp_read_shift_mv = $&vp_shift_mv"
end
if out_min lt 99
  echo "out_min_v = $&out_min"
end
echo "function_ok = $&ok"

* waveforms for the datasheet's figures
wrdata channel_waves.txt v(out) v(xch.vp) v(drvpad) v(done)
wrdata channel_trials.txt v(out) v(xch.xcore.tap) v(strobe)
.endc

.end
