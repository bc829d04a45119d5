laksense charge amplifier stability bench
* ------------------------------------------------------------------------------
* amp_stability.sp : charge amplifier alone, small steps at two loads
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply, enable and bias
* ==============================================================================
* Each amplifier gets 2 uA into its own diode XMNB from a source with 20 MOhm
* and 50 fF across it, close to the bias block's output at every corner.
VDD    vdd   0  {vdd}
VEN    en_s  0  {vdd}
REN    en_s  en  1k

IBCA   vdd  ibnca  2u
RBCA   vdd  ibnca  20Meg
CBCA   ibnca  0    50f
IBCL   vdd  ibncl  2u
RBCL   vdd  ibncl  20Meg
CBCL   ibncl  0    50f
IBOA   vdd  ibnoa  2u
RBOA   vdd  ibnoa  20Meg
CBOA   ibnoa  0    50f
IBOL   vdd  ibnol  2u
RBOL   vdd  ibnol  20Meg
CBOL   ibnol  0    50f

* ==============================================================================
* Reset drive
* ==============================================================================
VRC    rstc_s   0  {vdd}
VRBC   rstbc_s  0  0
RRC    rstc_s   rstc   200
RRBC   rstbc_s  rstbc  200

VRO    rsto_s   0  pwl(0 {vdd} 2u {vdd} 2.01u 0)
VRBO   rstbo_s  0  pwl(0 0 2u 0 2.01u {vdd})
RRO    rsto_s   rsto   200
RRBO   rstbo_s  rstbo  200

* ==============================================================================
* Reset closed: 10 mV step on inp, with and without the ADC
* ==============================================================================
* The light load is the ADC switched off, as it is once each cycle while the
* reset is closed: 0.2 pF of board wire and about 50 fF of comparator input.
* Any input filter of the comparator is left out, because it damps the output.
VPC    vpc_s  0  pwl(0 {0.625*vdd} 4u {0.625*vdd} 4.005u {0.625*vdd+0.01})
RPCA   vpc_s  inpca  1k
RPCL   vpc_s  inpcl  1k

XCA    inpca  sumca  outca  rstc  rstbc  ibnca  en  vdd  0  chargeamp
CSCA   sumca  0      2.5p
CWCA   outca  0      0.2p
RADCA  outca  adcca  1k
CADCA  adcca  0      2p

XCL    inpcl  sumcl  outcl  rstc  rstbc  ibncl  en  vdd  0  chargeamp
CSCL   sumcl  0      2.5p
CWCL   outcl  0      0.25p

* ==============================================================================
* Reset open: 40 mV plate step into a 2 pF sensor, with and without the ADC
* ==============================================================================
VPO    vpo_s  0  {0.625*vdd}
RPOA   vpo_s  inpoa  1k
RPOL   vpo_s  inpol  1k
VPL    plate_s  0  pwl(0 0 4u 0 4.005u 0.04)
RPLA   plate_s  platea  50
RPLL   plate_s  platel  50

XOA    inpoa  sumoa  outoa  rsto  rstbo  ibnoa  en  vdd  0  chargeamp
CSNA   platea  sumoa  2p
CSOA   sumoa   0      0.5p
CWOA   outoa   0      0.2p
RADOA  outoa   adcoa  1k
CADOA  adcoa   0      2p

XOL    inpol  sumol  outol  rsto  rstbo  ibnol  en  vdd  0  chargeamp
CSNL   platel  sumol  2p
CSOL   sumol   0      0.5p
CWOL   outol   0      0.25p

.options method=gear reltol=1e-5 vntol=1e-7

.control
save v(outca) v(outcl) v(outoa) v(outol)
tran 1n 6u 0 2n

* ==============================================================================
* Overshoot beyond the level 2 us after the step, as a share of the step
* ==============================================================================
* Every measure starts from a sentinel below VSS, so a failed one voids the case.
* The closed cases (ca, cl) step up and the open ones (oa, ol) step down.
let valid = 1
let worst = 0
let index = 0
foreach case ca cl oa ol
  let sign = 1 - 2 * (index gt 1)
  let index = index + 1
  let base = -1
  let final = -1
  let high = -1
  let low = -1
  meas tran base avg v(out$case) from=3.8u to=4u
  meas tran final avg v(out$case) from=5.9u to=6u
  meas tran high max v(out$case) from=4u to=6u
  meas tran low min v(out$case) from=4u to=6u
  let step = sign * (final - base)
  if base < 0 | final < 0 | high < 0 | low < 0 | step < 5m | step > 15m
    let valid = 0
    echo "case $case: no valid step at the output"
  else
    let beyond = (sign gt 0) * (high - final) + (sign lt 0) * (final - low)
    let overshoot = 100 * beyond / step
    echo "overshoot_pct_$case = $&overshoot"
    if overshoot > worst
      let worst = overshoot
    end
  end
end

if valid
  echo "overshoot_pct = $&worst"
end
.endc
.end
