laksense noise bench
* ------------------------------------------------------------------------------
* noise.sp : charge amplifier output noise, reset open
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and DC inputs
* ==============================================================================
VDD    vdd    0  {vdd}
VEN    en     0  {vdd}
VRST   rst    0  0
VRSTB  rstb   0  {vdd}
VC5    code5  0  {vdd}
VC0    code0  0  0
VPL    plate  0  dc 0 ac 1

* ==============================================================================
* Channel core
* ==============================================================================
XBIAS  en  ibn  vdd  0  bias
XDAC   code5  code0  code0  code0  code0  code0  en  vp  tap  vdd  0  dac
XAMP   vp  sum  out  rst  rstb  ibn  en  vdd  0  chargeamp

* sensor and sum-node load
CSNS   plate  sum  2p
CSUM   sum    0    0.5p

* output loads and comparator inputs
CWIRE  out   0    0.2p
RADC   out   adc  1k
CADC   adc   0    2p
CCMPO  out   0    5f
CCMPT  tap   0    5f

* DC loop only, pole near 6 Hz with Cf
LDC    out  sum  1e8

* ==============================================================================
* Resistor noise check
* ==============================================================================
* An rppd of 40 kOhm into 1.1 pF must show its kT/C noise, about 54 uVrms
* up to 10 MHz; a figure from a model without resistor noise is refused.
VCHK   nchk_s  0  dc 0 ac 1
XRCHK  nchk_s  nchk  0  rppd  w=0.5u  l=77u
CCHK   nchk    0     1.1p

.control
option sparse
op
let op_err = (v(out) - v(vp)) * 1000
set op_err = $&op_err

* open-loop gain at the operating point
ac lin 1 10 10
let gain = real(db(v(out) / (v(vp) - v(sum))))
set gain_db = $&gain

noise v(nchk) vchk dec 20 1k 10meg
setplot noise2
let vr = onoise_total * 1e6
set vr_uv = $&vr

noise v(out) vpl dec 20 1k 10meg
setplot noise4
let vn = onoise_total * 1e6
set vn_uv = $&vn

echo "op_error_mv = $op_err"
if abs($op_err) <= 10 & $gain_db >= 60 & $vr_uv > 40
  echo "vout_noise_uv = $vn_uv"
  echo "gain_db = $gain_db"
end
echo "rppd_check_uv = $vr_uv"
.endc
.end
