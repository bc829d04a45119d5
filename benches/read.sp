laksense read bench
* ------------------------------------------------------------------------------
* read.sp : charge amplifier reads of 2.0 and 2.2 pF sensors
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and phases
* ==============================================================================
* A first read at 2 us and the measured one at 3.05 us, each after a reset
* phase with the ADC capacitor switched in discharged, as at 1 MHz.
VDD    vdd      0  {vdd}
VEN    en       0  {vdd}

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
XBA    en  ibna  vdd  0  bias
XA     inpa  suma  outa  rst  rstb  ibna  en  vdd  0  chargeamp

* vp from the DAC tree
VPA    vpa_s  0     {0.625*vdd}
RPA    vpa_s  inpa  40k
CPA    inpa   0     1.1p

* plate of 9.5 pF, 60 ns from 10% to 90%
RPLA   plate_s  platea  2.9k
CPLA   platea   0       7.5p
CSNA   platea   pada    2.0p

* pad, ESD and mux, estimated
CPDA   pada     0       0.3p
RMXA   pada     suma    2k
CSMA   suma     0       0.2p

* wire, comparator and switched ADC capacitor on OUT
CWA    outa     0       0.2p
CCMA   outa     0       5f
SACA   outa     adcina  acq  0  adc_switch
RADA   adcina   adca    1k
CADA   adca     0       2p
SDIA   adca     0       dis  0  adc_switch

* ==============================================================================
* Read of 2.2 pF
* ==============================================================================
XBB    en  ibnb  vdd  0  bias
XB     inpb  sumb  outb  rst  rstb  ibnb  en  vdd  0  chargeamp

VPB    vpb_s  0     {0.625*vdd}
RPB    vpb_s  inpb  40k
CPB    inpb   0     1.1p

RPLB   plate_s  plateb  2.9k
CPLB   plateb   0       7.3p
CSNB   plateb   padb    2.2p

CPDB   padb     0       0.3p
RMXB   padb     sumb    2k
CSMB   sumb     0       0.2p

CWB    outb     0       0.2p
CCMB   outb     0       5f
SACB   outb     adcinb  acq  0  adc_switch
RADB   adcinb   adcb    1k
CADB   adcb     0       2p
SDIB   adcb     0       dis  0  adc_switch

* one unit of Cf, for Cf at this corner
XCFREF  0  0  cap_cmim  w=18.24u  l=18.24u

.options method=gear reltol=1e-4

.control
save v(vdd) v(outa) v(outb) v(suma) v(sumb) v(platea) v(plateb)
tran 1n 6.2u 0 2n

let vsup = v(vdd)[0]
let half = vsup / 2

* ------------------------------------------------------------------------------
* feedback capacitance
* ------------------------------------------------------------------------------
* The kit's Cf at this corner, from one unit on its own, because the
* extracted amplifier's units are renumbered and can't be probed.
let cfa = 16 * @c.xcfref.c1[capacitance]
let cfb = cfa
let cf_pf = cfa * 1e12

* ------------------------------------------------------------------------------
* OUT before the plate edge, 400 ns and 3 us after its 50% crossing
* ------------------------------------------------------------------------------
* The starting value is averaged over the 10 ns before the plate leaves VSS,
* where OUT is flat. At the 2% crossing OUT already moves by several mV/ns,
* and the time step would decide part of the step.
let ok  = 1
let ea  = 0
let eb  = 0
let sa  = 0
let sb  = 0
let va0 = 0
let vb0 = 0
let tiny = 0.002 * vsup
meas tran ea when v(platea)=$&half rise=1 from=2.8u > /dev/null
meas tran eb when v(plateb)=$&half rise=1 from=2.8u > /dev/null
meas tran sa when v(platea)=$&tiny rise=1 from=2.8u > /dev/null
meas tran sb when v(plateb)=$&tiny rise=1 from=2.8u > /dev/null
if sa < 2.9u | sb < 2.9u
  let ok = 0
  let sa = 3.05u
  let sb = 3.05u
end
let sa0 = sa - 10n
let sb0 = sb - 10n
meas tran va0 avg v(outa) from=$&sa0 to=$&sa > /dev/null
meas tran vb0 avg v(outb) from=$&sb0 to=$&sb > /dev/null
if ea < 3u | eb < 3u | va0 < 0.1 | vb0 < 0.1
  let ok = 0
  let ea = 3.07u
  let eb = 3.07u
end

let ta1 = ea + 400n
let tb1 = eb + 400n
let ta2 = ea + 3u
let tb2 = eb + 3u
meas tran va1 find v(outa) at=$&ta1 > /dev/null
meas tran vb1 find v(outb) at=$&tb1 > /dev/null
meas tran va2 find v(outa) at=$&ta2 > /dev/null
meas tran vb2 find v(outb) at=$&tb2 > /dev/null
meas tran peak_a max v(suma) from=2.8u to=6.2u > /dev/null
meas tran peak_b max v(sumb) from=2.8u to=6.2u > /dev/null

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
let step_a   = (va1 - va0) * 1000
let step_b   = (vb1 - vb0) * 1000
let settle_a = (va1 - va2) * 1000
let settle_b = (vb1 - vb2) * 1000
let settle   = settle_a
if abs(settle_b) > abs(settle_a)
  let settle = settle_b
end

* charge of each read, so that a Cf mismatch between the instances drops out
let charge_a = (va1 - va0) * cfa
let charge_b = (vb1 - vb0) * cfb
let transfer = ((charge_b - charge_a) / (-vsup * 0.2e-12) - 1) * 100
let sum_peak = peak_a
if peak_b > peak_a
  let sum_peak = peak_b
end

if ok = 1 & step_a < -100 & step_b < -100
  echo "read_transfer_error_pct = $&transfer"
  echo "read_settle_mv = $&settle"
  echo "sum_peak_v = $&sum_peak"
  echo "read_step_2p0_mv = $&step_a"
  echo "read_step_2p2_mv = $&step_b"
  echo "cf_pf = $&cf_pf"
end
.endc
.end
