laksense model DAC figures
* ------------------------------------------------------------------------------
* model_dac.sp : DAC step, tap and noise for the model
* ------------------------------------------------------------------------------
* model/bench.py places the corner's header and the netlist of the cells
* after the title line.

VDD    vdd    0  {vdd}
VEN    en     0  {vdd}

* ==============================================================================
* DAC at the middle code and the next
* ==============================================================================
VC5    c5     0  dc {vdd} ac 1
VC0    c0     0  {vdd}
VZERO  czero  0  0
XD     c5  czero  czero  czero  czero  czero  en  vpd  tapd  vdd  0  dac
XDN    c5  czero  czero  czero  czero  c0     en  vpn1  tapn1  vdd  0  dac
CVPD   vpd    0  50f
CTPD   tapd   0  5f
CVPN   vpn1   0  50f
CTPN   tapn1  0  5f

.control
set num_threads=1
option sparse
op
let vsup = v(vdd)
let tap = v(tapd)
let vp_mid = v(vpd)
let vp_next = v(vpn1)
echo "raw_vdd = $&vsup"
echo "raw_tap = $&tap"
echo "raw_vp_mid = $&vp_mid"
echo "raw_vp_next = $&vp_next"

* density at vp at 1 kHz and its integral over the band
noise v(vpd) vc5 dec 10 1k 10meg
setplot noise1
let s_dac = onoise_spectrum[0] * onoise_spectrum[0]
echo "raw_s_dac_low = $&s_dac"
setplot noise2
let total = onoise_total
echo "raw_dac_noise = $&total"
echo "model dac done"
.endc
.end
