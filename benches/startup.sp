laksense startup bench
* ------------------------------------------------------------------------------
* startup.sp : bias and tail start-up from enable and supply ramp
* ------------------------------------------------------------------------------

* ==============================================================================
* Enable edge
* ==============================================================================
VDDA   vdda   0  {vdd}
VDDB   vddb   0  {vdd}
VENA   ena_s  0  pwl(0 0 2u 0 2.02u {vdd})
RENA   ena_s  ena  100

XBA    ena  ibna  vddb  0  bias
XCA    inpa  suma  outa  vdda  0  ibna  ena  vdda  0  chargeamp

* vp from the DAC stand-in and the channel loads
VDDP   vddp  0     {vdd}
RPA1   vddp  inpa  15k
RPA2   inpa  0     25k
CPA    inpa  0     1.1p
CSA    suma  0     2.5p
CWA    outa  0     0.2p
RADA   outa  adca  1k
CADA   adca  0     2p

* ==============================================================================
* Supply ramp
* ==============================================================================
VDDR   vddr   0  pwl(0 0 1u 0 101u {vdd})
RENR   vddr   enr  1k

XBR    enr  ibnr  vddr  0  bias
XCR    inpr  sumr  outr  vddr  0  ibnr  enr  vddr  0  chargeamp

RPR1   vddr  inpr  15k
RPR2   inpr  0     25k
CPR    inpr  0     1.1p
CSR    sumr  0     2.5p
CWR    outr  0     0.2p
RADR   outr  adcr  1k
CADR   adcr  0     2p

.options method=gear reltol=1e-4

.control
save @n.xca.xmn0.nsg13_lv_nmos[ids] @n.xcr.xmn0.nsg13_lv_nmos[ids] i(vddb) i(vdda)
tran 5n 106u 0 10n

* settling of the tail current against its final value
let ia = @n.xca.xmn0.nsg13_lv_nmos[ids]
let ir = @n.xcr.xmn0.nsg13_lv_nmos[ids]
meas tran ia_end avg ia from=105u to=106u
meas tran ir_end avg ir from=105u to=106u
meas tran ib_end avg i(vddb) from=105u to=106u
meas tran io_end avg i(vdda) from=105u to=106u

let out_a = abs(ia - ia_end) gt 0.02*ia_end
let out_r = abs(ir - ir_end) gt 0.02*ir_end
let last_a = vecmax(time * out_a)
let last_r = vecmax(time * out_r)
let settle_en = (last_a - 2u) * 1e6
let settle_ramp = (last_r - 101u) * 1e6
if settle_ramp < 0
  let settle_ramp = 0
end
let settle = settle_en
if settle_ramp > settle_en
  let settle = settle_ramp
end

* tail current and supply currents after settling
let itail = ia_end * 1e6
let ibias = -ib_end * 1e6
let iamp = -io_end * 1e6

if ia_end > 1u & ir_end > 1u & last_a < 105u & last_r < 105u
  echo "settle_us = $&settle"
  echo "settle_en_us = $&settle_en"
  echo "settle_ramp_us = $&settle_ramp"
  echo "itail_ua = $&itail"
  echo "ibias_ua = $&ibias"
  echo "iamp_ua = $&iamp"
end
.endc
.end
