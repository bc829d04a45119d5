laksense headroom bench
* ------------------------------------------------------------------------------
* headroom.sp : charge amplifier device margins and tail current
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and phases
* ==============================================================================
* The read copy's reset opens at 4 us and its plate rises 50 ns later. The
* run stops about 430 ns after the plate's 50% crossing, where the margins
* are listed, so they are those at the end of a 3 pF read.
VDD    vdd      0  {vdd}
VEN    en       0  {vdd}
VRST   rst_s    0  pwl(0 {vdd} 4.0u {vdd} 4.002u 0)
VRSTB  rstb_s   0  pwl(0 0 4.0u 0 4.002u {vdd})
RRST   rst_s    rst   200
RRSTB  rstb_s   rstb  200
CRST   rst      0     60f
CRSTB  rstb     0     60f
VPL    plate_s  0  pwl(0 0 4.05u 0 4.052u {vdd})

* ==============================================================================
* Unity feedback at 5/8 VDD
* ==============================================================================
XBMID  en  ibnm  vdd  0  bias
XMID   inpm  summ  outm  vdd  0  ibnm  en  vdd  0  chargeamp
VPM    vpm_s  0     {0.625*vdd}
RPM    vpm_s  inpm  40k
CPM    inpm   0     1.1p
CSM    summ   0     2.5p
CWM    outm   0     0.2p
RADM   outm   adcm  1k
CADM   adcm   0     2p

* ==============================================================================
* Read of 3 pF
* ==============================================================================
XBEND  en  ibne  vdd  0  bias
XEND   inpe  sume  oute  rst  rstb  ibne  en  vdd  0  chargeamp

* vp from the DAC tree
VPE    vpe_s  0     {0.625*vdd}
RPE    vpe_s  inpe  40k
CPE    inpe   0     1.1p

* plate of 9.5 pF, 60 ns from 10% to 90%
RPLE   plate_s  platee  2.9k
CPLE   platee   0       6.5p
CSNE   platee   pade    3.0p

* pad, ESD and mux, estimated
CPDE   pade     0       0.3p
RMXE   pade     sume    2k
CSME   sume     0       0.2p

* wire, comparator and the ADC, which stays on through the read
CWE    oute     0       0.2p
CCME   oute     0       5f
RADE   oute     adce    1k
CADE   adce     0       2p

* ==============================================================================
* Tail at both ends of the DAC range, reset closed
* ==============================================================================
XBLOW   en  ibnl  vdd  0  bias
XLOW    inpl  suml  outl  vdd  0  ibnl  en  vdd  0  chargeamp
VPL_L   vpl_s  0     {0.625*vdd-0.15}
RPL_L   vpl_s  inpl  40k
CPL_L   inpl   0     1.1p
CSL     suml   0     0.5p
CWL     outl   0     0.2p
RADL    outl   adcl  1k
CADL    adcl   0     2p

XBHIGH  en  ibnh  vdd  0  bias
XHIGH   inph  sumh  outh  vdd  0  ibnh  en  vdd  0  chargeamp
VPL_H   vph_s  0     {0.625*vdd+0.15}
RPL_H   vph_s  inph  40k
CPL_H   inph   0     1.1p
CSH     sumh   0     0.5p
CWH     outh   0     0.2p
RADH    outh   adch  1k
CADH    adch   0     2p

.options method=gear reltol=1e-4

.control
save v(vdd) v(outm) v(oute) v(platee)
tran 1n 4.5u 0 2n

* ------------------------------------------------------------------------------
* levels at the end of the run
* ------------------------------------------------------------------------------
* The margins are read from the device listing below by benches/margins.py,
* which finds each schematic device in the extracted netlist by its nets.
let ok = 1
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * vsup
let edge = 0
meas tran edge when v(platee)=$&half rise=1 from=4u > /dev/null
let after = (4.5u - edge) * 1e9
if edge lt 4.05u
  let ok = 0
end
if after lt 380
  let ok = 0
end
if after gt 480
  let ok = 0
end
let out_mid = v(outm)[length(v(outm)) - 1]
let out_end = v(oute)[length(v(oute)) - 1]
if abs(out_mid - 0.625 * vsup) gt 0.02
  let ok = 0
end
if out_end gt out_mid - 0.2
  let ok = 0
end
echo "out_mid_v = $&out_mid"
echo "out_end_v = $&out_end"
echo "read end at $&after ns after the plate's 50% crossing"
if ok eq 1
  echo "headroom levels ok"
end
show n : vds vdss ids
.endc

.end
