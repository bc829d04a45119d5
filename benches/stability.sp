laksense stability bench
* ------------------------------------------------------------------------------
* stability.sp : charge amplifier small steps, reset closed and open
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and bias
* ==============================================================================
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}

XBC    en  ibnc  vdd  0  bias
XBO    en  ibno  vdd  0  bias

* ==============================================================================
* Reset closed: 10 mV step on inp
* ==============================================================================
VPC    vpc_s  0  pwl(0 {0.625*vdd} 4u {0.625*vdd} 4.005u {0.625*vdd+0.01})
RPC    vpc_s  inpc  1k

XCC    inpc  sumc  outc  vdd  0  ibnc  en  vdd  0  chargeamp
CSC    sumc  0     2.5p
CWC    outc  0     0.2p
RADC   outc  adcc  1k
CADC   adcc  0     2p

* ==============================================================================
* Reset open: 40 mV plate step into a 2 pF sensor
* ==============================================================================
VPO    inpo  0  {0.625*vdd}
VRST   rst_s   0  pwl(0 {vdd} 2u {vdd} 2.01u 0)
VRSTB  rstb_s  0  pwl(0 0 2u 0 2.01u {vdd})
RRST   rst_s   rst   200
RRSTB  rstb_s  rstb  200
VPL    plate_s  0  pwl(0 0 4u 0 4.005u 0.04)
RPL    plate_s  plate  50

XCO    inpo  sumo  outo  rst  rstb  ibno  en  vdd  0  chargeamp
CSNS   plate  sumo  2p
CSO    sumo   0     0.5p
CWO    outo   0     0.2p
RADO   outo   adco  1k
CADO   adco   0     2p

.options method=gear reltol=1e-5 vntol=1e-7

.control
save v(outc) v(outo)
tran 1n 6u 0 2n

* overshoot beyond the value 2 us after the step, as a share of the step
meas tran c0 avg v(outc) from=3.8u to=4u
meas tran c1 avg v(outc) from=5.9u to=6u
meas tran cpk max v(outc) from=4u to=6u
meas tran o0 avg v(outo) from=3.8u to=4u
meas tran o1 avg v(outo) from=5.9u to=6u
meas tran opk min v(outo) from=4u to=6u

let step_c = c1 - c0
let step_o = o0 - o1
let os_c = 100 * (cpk - c1) / step_c
let os_o = 100 * (o1 - opk) / step_o
let os_c = floor(1000 * os_c + 0.5) / 1000
let os_o = floor(1000 * os_o + 0.5) / 1000
let os = os_c
if os_o > os_c
  let os = os_o
end

* a step that did not reach the output voids the figure
if step_c > 5m & step_c < 15m & step_o > 5m & step_o < 15m
  echo "overshoot_pct = $&os"
  echo "overshoot_closed_pct = $&os_c"
  echo "overshoot_open_pct = $&os_o"
end
.endc
.end
