laksense startup bench
* ------------------------------------------------------------------------------
* startup.sp : bias and amplifier start-up from enable and supply ramps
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
* Supply ramp in 1 us, EN tied to the supply
* ==============================================================================
* The bias, the amplifier and the vp divider each have a source of their own
* with the same ramp, so that each supply current is one block's.
VDDF   vddf   0  pwl(0 0 1u 0 2u {vdd})
VDDFA  vddfa  0  pwl(0 0 1u 0 2u {vdd})
VDDFP  vddfp  0  pwl(0 0 1u 0 2u {vdd})
RENF   vddf   enf  1k

XBF    enf  ibnf  vddf  0  bias
XCF    inpf  sumf  outf  vddfa  0  ibnf  enf  vddfa  0  chargeamp

RPF1   vddfp  inpf  15k
RPF2   inpf  0     25k
CPF    inpf  0     1.1p
CSF    sumf  0     2.5p
CWF    outf  0     0.2p
RADF   outf  adcf  1k
CADF   adcf  0     2p

* ==============================================================================
* Supply ramp in 100 us, EN tied to the supply
* ==============================================================================
VDDR   vddr   0  pwl(0 0 1u 0 101u {vdd})
VDDRA  vddra  0  pwl(0 0 1u 0 101u {vdd})
VDDRP  vddrp  0  pwl(0 0 1u 0 101u {vdd})
RENR   vddr   enr  1k

XBR    enr  ibnr  vddr  0  bias
XCR    inpr  sumr  outr  vddra  0  ibnr  enr  vddra  0  chargeamp

RPR1   vddrp  inpr  15k
RPR2   inpr  0     25k
CPR    inpr  0     1.1p
CSR    sumr  0     2.5p
CWR    outr  0     0.2p
RADR   outr  adcr  1k
CADR   adcr  0     2p

.options method=gear reltol=1e-4

.control
save v(ena) v(vddf) v(vddr) i(vddb) i(vdda) i(vddf) i(vddfa) i(vddr) i(vddra)
tran 5n 106u 0 10n

* ------------------------------------------------------------------------------
* start of each case
* ------------------------------------------------------------------------------
* The enable case starts at the 50% crossing of EN, and each ramp case where
* its supply reaches 99.9% of the final value.
let ok = 1
let vfinal = v(vddr)[length(v(vddr)) - 1]
let en_half = 0.5 * vfinal
let sup_top = 0.999 * vfinal
let t_en = 0
let t_fast = 0
let t_slow = 0
meas tran t_en when v(ena)=$&en_half rise=1 > /dev/null
meas tran t_fast when v(vddf)=$&sup_top rise=1 > /dev/null
meas tran t_slow when v(vddr)=$&sup_top rise=1 > /dev/null
if t_en < 1u | t_fast < 1u | t_slow < 50u
  let ok = 0
end

* ------------------------------------------------------------------------------
* settling of each supply current to 2% of its final value
* ------------------------------------------------------------------------------
* The bias current and the amplifier's current, whose folding and tail
* currents are mirrored from ibn, are taken from their own supplies, because
* the extracted amplifier's devices are renumbered and can't be probed. The
* last sample outside the band is the settling instant. A case that settles
* before its supply does gives a negative time, which is kept.
let settle = -1e3
let index = 0
let starts = vector(3)
let starts[0] = t_en
let starts[1] = t_fast
let starts[2] = t_slow
let settles = vector(6)
foreach source vddb vdda vddf vddfa vddr vddra
  let cur = -i({$source})
  let cur_end = 0
  meas tran cur_end avg cur from=105u to=106u > /dev/null
  if cur_end < 0.5u
    let ok = 0
    let cur_end = 1
  end
  let last = vecmax(time * (abs(cur - cur_end) gt 0.02 * cur_end))
  if last > 104u
    let ok = 0
  end
  let case = floor(index / 2)
  let settles[index] = (last - starts[case]) * 1e6
  if settles[index] > settle
    let settle = settles[index]
  end
  let index = index + 1
end
let settle_en   = max(settles[0], settles[1])
let settle_fast = max(settles[2], settles[3])
let settle_slow = max(settles[4], settles[5])

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
let ib_end = 0
let io_end = 0
meas tran ib_end avg i(vddb) from=105u to=106u > /dev/null
meas tran io_end avg i(vdda) from=105u to=106u > /dev/null
let ibias = -ib_end * 1e6
let iamp  = -io_end * 1e6
if ok = 1
  echo "settle_us = $&settle"
  echo "settle_en_us = $&settle_en"
  echo "settle_fast_us = $&settle_fast"
  echo "settle_slow_us = $&settle_slow"
  echo "ibias_ua = $&ibias"
  echo "iamp_ua = $&iamp"
end
.endc
.end
