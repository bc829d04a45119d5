phase testbench: non-overlap gaps, prompt falls and select timing

* ------------------------------------------------------------------------------
* phase.sp : phase generator timing testbench
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply
* ==============================================================================
VDD    vdd    0      {vdd}

* ==============================================================================
* Requests through 1 kOhm
* ==============================================================================
* Three read cycles (reset with CLK high, plate with CLK low), then two
* calibration cycles with the plate request low.
VRR  rr  0  pwl(0 0  0.2u 0  0.2001u {vdd}  0.7u {vdd}  0.7001u 0
+                    1.2u 0  1.2001u {vdd}  1.7u {vdd}  1.7001u 0
+                    2.2u 0  2.2001u {vdd}  2.7u {vdd}  2.7001u 0
+                    3.2u 0  3.2001u {vdd}  3.7u {vdd}  3.7001u 0
+                    4.2u 0  4.2001u {vdd}  4.7u {vdd}  4.7001u 0)
VDR  dr  0  pwl(0 0  0.7u 0  0.7001u {vdd}  1.2u {vdd}  1.2001u 0
+                    1.7u 0  1.7001u {vdd}  2.2u {vdd}  2.2001u 0
+                    2.7u 0  2.7001u {vdd}  3.2u {vdd}  3.2001u 0)

* select requests change at a CLK fall (with the reset request), in the plate
* phase and in the reset phase
VS0  s0r  0  pwl(0 0  0.7u 0  0.7001u {vdd}  2.45u {vdd}  2.4501u 0)
VS1  s1r  0  pwl(0 0  1.45u 0  1.4501u {vdd}  3.7u {vdd}  3.7001u 0)

RRR  rr   rst_req   1k
RDR  dr   drv_req   1k
RS0  s0r  sel0_req  1k
RS1  s1r  sel1_req  1k

* ==============================================================================
* Phase generator and its loads
* ==============================================================================
XPH  rst_req drv_req sel0_req sel1_req rst rstb drv sel0 sel1 vdd 0  phase
CRST   rst    0   60f   $ reset switch gates and wire
CRSTB  rstb   0   60f
CDRV   drv    0   15f   $ plate driver input
CSEL0  sel0   0   20f   $ mux select inputs
CSEL1  sel1   0   20f

.options method=gear reltol=1e-4

.control
save v(rst_req) v(drv_req) v(rst) v(drv) v(sel0) v(sel1) i(vdd) v(vdd)
tran 1n 5.2u
let vd = v(vdd)[0]
let half = vd / 2
let missing = 0

* reset rise gaps: from the request in every cycle, from the plate fall in reads
set gaprst = 1000
foreach k 1 2 3 4 5
  let treq = -1
  let tout = -1
  meas tran treq when v(rst_req)=half rise=$k > /dev/null
  meas tran tout when v(rst)=half rise=$k > /dev/null
  let missing = missing + (treq lt 0) + (tout lt 0)
  let start = treq
  if $k gt 1 and $k lt 5
    let kk = $k - 1
    let tplate = -1
    meas tran tplate when v(drv)=half fall=$&kk > /dev/null
    let missing = missing + (tplate lt 0)
    let start = max(treq, tplate)
  end
  let gap = 1e9 * (tout - start)
  let best = $gaprst
  if gap lt best
    set gaprst = "$&gap"
  end
end

* plate rise gaps and prompt falls
set gapdrv = 1000
set falldrv = 0
foreach k 1 2 3
  let toff = -1
  let ton = -1
  let treq = -1
  let tout = -1
  meas tran toff when v(rst)=half fall=$k > /dev/null
  meas tran ton when v(drv)=half rise=$k > /dev/null
  meas tran treq when v(drv_req)=half fall=$k > /dev/null
  meas tran tout when v(drv)=half fall=$k > /dev/null
  let missing = missing + (toff lt 0) + (ton lt 0) + (treq lt 0) + (tout lt 0)
  let gap = 1e9 * (ton - toff)
  let best = $gapdrv
  if gap lt best
    set gapdrv = "$&gap"
  end
  let fall = 1e9 * (tout - treq)
  let worst = $falldrv
  if fall gt worst
    set falldrv = "$&fall"
  end
end
set fallrst = 0
foreach k 1 2 3 4 5
  let treq = -1
  let tout = -1
  meas tran treq when v(rst_req)=half fall=$k > /dev/null
  meas tran tout when v(rst)=half fall=$k > /dev/null
  let missing = missing + (treq lt 0) + (tout lt 0)
  let fall = 1e9 * (tout - treq)
  let worst = $fallrst
  if fall gt worst
    set fallrst = "$&fall"
  end
end

* select edges after start-up: two on each bit, each must land while rst is high
meas tran tsel01 when v(sel0)=half rise=1 td=1u > /dev/null
meas tran tsel02 when v(sel0)=half fall=1 td=1u > /dev/null
meas tran tsel11 when v(sel1)=half rise=1 td=1u > /dev/null
meas tran tsel12 when v(sel1)=half fall=1 td=1u > /dev/null
meas tran vrst01 find v(rst) at=tsel01 > /dev/null
meas tran vrst02 find v(rst) at=tsel02 > /dev/null
meas tran vrst11 find v(rst) at=tsel11 > /dev/null
meas tran vrst12 find v(rst) at=tsel12 > /dev/null
let lowest = min(vrst01, min(vrst02, min(vrst11, vrst12)))
let early = lowest lt half

meas tran isup avg i(vdd) from=1.2u to=3.2u > /dev/null
let iavg = -1e6 * isup

if missing = 0
  echo "gap_rst_ns = $gaprst"
  echo "gap_drv_ns = $gapdrv"
  echo "fall_rst_ns = $fallrst"
  echo "fall_drv_ns = $falldrv"
end
echo "sel_early = $&early"
echo "iavg_ua = $&iavg"
.endc
.end
