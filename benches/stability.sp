laksense stability bench
* ------------------------------------------------------------------------------
* stability.sp : charge amplifier steps under each output load
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and bias
* ==============================================================================
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}

XBC    en  ibnc  vdd  0  bias
XBL    en  ibnl  vdd  0  bias
XBO    en  ibno  vdd  0  bias
XBR    en  ibnr  vdd  0  bias

* ==============================================================================
* Reset closed, ADC attached: 10 mV step on inp
* ==============================================================================
VPC    vpc_s  0  pwl(0 {0.625*vdd} 4u {0.625*vdd} 4.005u {0.625*vdd+0.01})
RPC    vpc_s  inpc  1k

XCC    inpc  sumc  outc  vdd  0  ibnc  en  vdd  0  chargeamp
CSC    sumc  0     2.5p
CWC    outc  0     0.2p
RADC   outc  adcc  1k
CADC   adcc  0     2p

* ==============================================================================
* Reset closed, ADC switch open: 10 mV step on inp
* ==============================================================================
* OUT carries only its wire while the ADC switch is open, about 80 ns of
* every cycle after the reset closes.
RPL    vpc_s  inpl  1k

XCL    inpl  suml  outl  vdd  0  ibnl  en  vdd  0  chargeamp
CSL    suml  0     2.5p
CWL    outl  0     0.2p

* ==============================================================================
* Reset open: 40 mV plate step into a 2 pF sensor
* ==============================================================================
VPO    inpo  0  {0.625*vdd}
VRST   rst_s   0  pwl(0 {vdd} 2u {vdd} 2.01u 0)
VRSTB  rstb_s  0  pwl(0 0 2u 0 2.01u {vdd})
RRST   rst_s   rst   200
RRSTB  rstb_s  rstb  200
VPLO   plateo_s  0  pwl(0 0 4u 0 4.005u 0.04)
RPLO   plateo_s  plateo  50

XCO    inpo  sumo  outo  rst  rstb  ibno  en  vdd  0  chargeamp
CSNO   plateo  sumo  2p
CSO    sumo    0     0.5p
CWO    outo    0     0.2p
RADO   outo    adco  1k
CADO   adco    0     2p

* ==============================================================================
* Reset open: read of a 2 pF sensor
* ==============================================================================
* The plate edge is shaped as by the drive, 60 ns from 10% to 90% into
* 9.5 pF, so OUT falls by about VDD/4.
VPR    inpr  0  {0.625*vdd}
VPLR   plater_s  0  pwl(0 0 4u 0 4.002u {vdd})
RPLR   plater_s  plater  2.9k
CPLR   plater    0       7.5p

XCR    inpr  sumr  outr  rst  rstb  ibnr  en  vdd  0  chargeamp
CSNR   plater  padr  2p
CPDR   padr    0     0.3p
RMXR   padr    sumr  2k
CSR    sumr    0     0.2p
CWR    outr    0     0.2p
RADR   outr    adcr  1k
CADR   adcr    0     2p

.options method=gear reltol=1e-5 vntol=1e-7

.control
save v(vdd) v(outc) v(outl) v(outo) v(outr)
tran 1n 6u 0 2n

* ------------------------------------------------------------------------------
* overshoot beyond the value 2 us after each step, as a share of the step
* ------------------------------------------------------------------------------
let vsup = v(vdd)[0]
let s0_c = 0
let s1_c = 0
let pk_c = 0
let s0_l = 0
let s1_l = 0
let pk_l = 0
let s0_o = 0
let s1_o = 0
let pk_o = 0
let s0_r = 0
let s1_r = 0
let pk_r = 0
meas tran s0_c avg v(outc) from=3.8u to=4u > /dev/null
meas tran s1_c avg v(outc) from=5.9u to=6u > /dev/null
meas tran pk_c max v(outc) from=4u to=6u > /dev/null
meas tran s0_l avg v(outl) from=3.8u to=4u > /dev/null
meas tran s1_l avg v(outl) from=5.9u to=6u > /dev/null
meas tran pk_l max v(outl) from=4u to=6u > /dev/null
meas tran s0_o avg v(outo) from=3.8u to=4u > /dev/null
meas tran s1_o avg v(outo) from=5.9u to=6u > /dev/null
meas tran pk_o min v(outo) from=4u to=6u > /dev/null
meas tran s0_r avg v(outr) from=3.8u to=4u > /dev/null
meas tran s1_r avg v(outr) from=5.9u to=6u > /dev/null
meas tran pk_r min v(outr) from=4u to=6u > /dev/null

let step_c = s1_c - s0_c
let step_l = s1_l - s0_l
let step_o = s0_o - s1_o
let step_r = s0_r - s1_r
let os_c = 100 * (pk_c - s1_c) / step_c
let os_l = 100 * (pk_l - s1_l) / step_l
let os_o = 100 * (s1_o - pk_o) / step_o
let os_r = 100 * (s1_r - pk_r) / step_r

let os = os_c
if os_l > os
  let os = os_l
end
if os_o > os
  let os = os_o
end
if os_r > os
  let os = os_r
end

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
* A step that did not reach its output, or a peak that was not found, voids
* every figure.
let ok = 1
if pk_c < 0.1 | pk_l < 0.1 | pk_o < 0.05 | pk_r < 0.05
  let ok = 0
end
if step_c < 5m | step_c > 15m | step_l < 5m | step_l > 15m
  let ok = 0
end
if step_o < 5m | step_o > 15m
  let ok = 0
end
if step_r < 0.15 * vsup | step_r > 0.35 * vsup
  let ok = 0
end
if ok = 1
  echo "overshoot_pct = $&os"
  echo "overshoot_closed_pct = $&os_c"
  echo "overshoot_closed_light_pct = $&os_l"
  echo "overshoot_open_pct = $&os_o"
  echo "overshoot_read_pct = $&os_r"
  let step_r_mv = step_r * 1000
  echo "read_step_mv = $&step_r_mv"
end
.endc
.end
