laksense model read testbench
* ------------------------------------------------------------------------------
* model_read.sp : transistor reads of 2.0 and 2.2 pF through pad and mux
* ------------------------------------------------------------------------------
* model/bench.py places the corner's header and the netlist of the cells
* after the title line. The phases follow the read testbench: a first read
* at 2 us and the measured one at 3.05 us, each after a reset phase with the
* ADC capacitor switched in discharged.

* ==============================================================================
* Supply and phases
* ==============================================================================
VDD    vdd      0  {vdd}
VEN    en       0  {vdd}
VSEL   sel      0  0

VRST   rst_s    0  pwl(0 {vdd} 2.0u {vdd} 2.002u 0 2.525u 0 2.527u {vdd} 3.025u {vdd} 3.027u 0)
VRSTB  rstb_s   0  pwl(0 0 2.0u 0 2.002u {vdd} 2.525u {vdd} 2.527u 0 3.025u 0 3.027u {vdd})
RRST   rst_s    rst   200
RRSTB  rstb_s   rstb  200
CRST   rst      0     60f
CRSTB  rstb     0     60f

VPL    plate_s  0  pwl(0 0 2.025u 0 2.027u {vdd} 2.5u {vdd} 2.502u 0 3.05u 0 3.052u {vdd})

* ADC acquisition from 50 ns after the reset closes, discharge before it
VACQ   acq      0  pwl(0 1 2.47u 1 2.471u 0 2.575u 0 2.576u 1)
VDIS   dis      0  pwl(0 0 2.48u 0 2.481u 1 2.5u 1 2.501u 0)
.model adc_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ==============================================================================
* Read of 2.0 pF
* ==============================================================================
XBa    en  ibna  vdd  0  bias
XAa    vpa  suma  outa  rst  rstb  ibna  en  vdd  0  chargeamp
XMa    pada  snsa1  snsa2  snsa3  suma  vpa  sel  sel  en  vdd  0  mux4

* pads, bond pads and board traces
XEa0   pada    vdd  0  esd_pad
XEa1   snsa1   vdd  0  esd_pad
XEa2   snsa2   vdd  0  esd_pad
XEa3   snsa3   vdd  0  esd_pad
CPa0   pada    0  150f
CPa1   snsa1   0  150f
CPa2   snsa2   0  150f
CPa3   snsa3   0  150f
CTa0   pada    0  0.1p
CTa1   snsa1   0  0.1p
CTa2   snsa2   0  0.1p
CTa3   snsa3   0  0.1p
CWaS   suma    0  30f
CWaV   vpa     0  20f

* vp from the DAC tree
VPa    vpa_s  0     {0.625*vdd}
RPa    vpa_s  vpa  40k
CDa    vpa    0     1.1p

* plate of 9.5 pF, 60 ns from 10% to 90%
RLa    plate_s  platea  2.9k
CLa    platea  0        7.5p
CSa    platea  pada   2.0p

* wire, comparator and switched ADC capacitor on OUT
COa    outa     0       0.2p
CKa    outa     0       5f
SAa    outa     adcina  acq  0  adc_switch
RAa    adcina   adca    1k
CAa    adca     0       2p
SDa    adca     0       dis  0  adc_switch

* ==============================================================================
* Read of 2.2 pF
* ==============================================================================
XBb    en  ibnb  vdd  0  bias
XAb    vpb  sumb  outb  rst  rstb  ibnb  en  vdd  0  chargeamp
XMb    padb  snsb1  snsb2  snsb3  sumb  vpb  sel  sel  en  vdd  0  mux4

* pads, bond pads and board traces
XEb0   padb    vdd  0  esd_pad
XEb1   snsb1   vdd  0  esd_pad
XEb2   snsb2   vdd  0  esd_pad
XEb3   snsb3   vdd  0  esd_pad
CPb0   padb    0  150f
CPb1   snsb1   0  150f
CPb2   snsb2   0  150f
CPb3   snsb3   0  150f
CTb0   padb    0  0.1p
CTb1   snsb1   0  0.1p
CTb2   snsb2   0  0.1p
CTb3   snsb3   0  0.1p
CWbS   sumb    0  30f
CWbV   vpb     0  20f

* vp from the DAC tree
VPb    vpb_s  0     {0.625*vdd}
RPb    vpb_s  vpb  40k
CDb    vpb    0     1.1p

* plate of 9.5 pF, 60 ns from 10% to 90%
RLb    plate_s  plateb  2.9k
CLb    plateb  0        7.3p
CSb    plateb  padb   2.2p

* wire, comparator and switched ADC capacitor on OUT
COb    outb     0       0.2p
CKb    outb     0       5f
SAb    outb     adcinb  acq  0  adc_switch
RAb    adcinb   adcb    1k
CAb    adcb     0       2p
SDb    adcb     0       dis  0  adc_switch

* one unit of Cf, for the kit's Cf at this corner
XCFREF  0  0  cap_cmim  w=18.24u  l=18.24u

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(outa) v(outb) v(platea) v(plateb) v(suma) v(sumb)
tran 1n 3.6u 0 2n

* ------------------------------------------------------------------------------
* OUT in the reset phase, before the plate edge and 400 ns after it
* ------------------------------------------------------------------------------
* The level before the edge is the mean over the 10 ns before the plate leaves
* VSS, as in the read testbench. The reset phase level is taken 10 ns before
* the release, and the step from it to the level before the edge is the
* release's injection.
let vsup = v(vdd)[0]
let half = vsup / 2
let tiny = 0.002 * vsup
meas tran ea when v(platea)=$&half rise=1 from=2.8u
meas tran eb when v(plateb)=$&half rise=1 from=2.8u
meas tran sa when v(platea)=$&tiny rise=1 from=2.8u
meas tran sb when v(plateb)=$&tiny rise=1 from=2.8u
let sa0 = sa - 10n
let sb0 = sb - 10n
let ta1 = ea + 400n
let tb1 = eb + 400n
meas tran va0 avg v(outa) from=$&sa0 to=$&sa
meas tran vb0 avg v(outb) from=$&sb0 to=$&sb
meas tran va1 find v(outa) at=$&ta1
meas tran vb1 find v(outb) at=$&tb1
meas tran ra find v(outa) at=3.015u
meas tran rb find v(outb) at=3.015u
meas tran peak_a max v(suma) from=3.0u to=3.6u
meas tran peak_b max v(sumb) from=3.0u to=3.6u
let cf = 16 * @c.xcfref.c1[capacitance]

echo "raw_vdd = $&vsup"
echo "raw_edge_a = $&ea"
echo "raw_edge_b = $&eb"
echo "raw_start_a = $&sa"
echo "raw_start_b = $&sb"
echo "raw_before_a = $&va0"
echo "raw_before_b = $&vb0"
echo "raw_after_a = $&va1"
echo "raw_after_b = $&vb1"
echo "raw_reset_a = $&ra"
echo "raw_reset_b = $&rb"
echo "raw_sum_peak_a = $&peak_a"
echo "raw_sum_peak_b = $&peak_b"
echo "raw_cf_kit = $&cf"
echo "model read done"
.endc
.end
