laksense model block figures
* ------------------------------------------------------------------------------
* model_blocks.sp : amplifier and path figures for the model
* ------------------------------------------------------------------------------
* model/bench.py places the corner's header and the netlist of the cells
* after the title line.

* ==============================================================================
* Supply and held levels
* ==============================================================================
VDD    vdd    0  {vdd}
VEN    en     0  {vdd}
VRST   rst    0  0
VRSTB  rstb   0  {vdd}
VSEL   sel    0  0

* ==============================================================================
* Amplifier with its loop broken
* ==============================================================================
* sum and OUT are held by sources, channel 0 selected, reset open. In Xs the
* AC source is on sum, which gives Gm and the sum-node capacitance with Cf. In
* Xm and Xe it is on OUT, which gives Go, Cf and the output capacitance, with
* OUT at 5/8 VDD and at the end of a 2.1 pF read. The DC current of the sum
* source is the sum node's leakage, positive into sum.
XsB    en  ibns  vdd  0  bias
Xs     vps  sums  outs  rst  rstb  ibns  en  vdd  0  chargeamp
XsM    pads  snss1  snss2  snss3  sums  vps  sel  sel  en  vdd  0  mux4
XsE0   pads   vdd  0  esd_pad
XsE1   snss1  vdd  0  esd_pad
XsE2   snss2  vdd  0  esd_pad
XsE3   snss3  vdd  0  esd_pad
CsP0   pads   0  150f
CsP1   snss1  0  150f
CsP2   snss2  0  150f
CsP3   snss3  0  150f
CsT    pads   0  0.1p
CsWS   sums   0  30f
CsWV   vps    0  20f
VsVP   vps    0  {0.625 * vdd}
VsSUM  sums   0  dc {0.625 * vdd} ac 1
VsOUT  outs   0  dc {0.625 * vdd} ac 0

XmB    en  ibnm  vdd  0  bias
Xm     vpm  summ  outm  rst  rstb  ibnm  en  vdd  0  chargeamp
XmM    padm  snsm1  snsm2  snsm3  summ  vpm  sel  sel  en  vdd  0  mux4
XmE0   padm   vdd  0  esd_pad
XmE1   snsm1  vdd  0  esd_pad
XmE2   snsm2  vdd  0  esd_pad
XmE3   snsm3  vdd  0  esd_pad
CmP0   padm   0  150f
CmP1   snsm1  0  150f
CmP2   snsm2  0  150f
CmP3   snsm3  0  150f
CmT    padm   0  0.1p
CmWS   summ   0  30f
CmWV   vpm    0  20f
VmVP   vpm    0  {0.625 * vdd}
VmSUM  summ   0  dc {0.625 * vdd} ac 0
VmOUT  outm   0  dc {0.625 * vdd} ac 1

XeB    en  ibne  vdd  0  bias
Xe     vpe  sume  oute  rst  rstb  ibne  en  vdd  0  chargeamp
XeM    pade  snse1  snse2  snse3  sume  vpe  sel  sel  en  vdd  0  mux4
XeE0   pade   vdd  0  esd_pad
XeE1   snse1  vdd  0  esd_pad
XeE2   snse2  vdd  0  esd_pad
XeE3   snse3  vdd  0  esd_pad
CeP0   pade   0  150f
CeP1   snse1  0  150f
CeP2   snse2  0  150f
CeP3   snse3  0  150f
CeT    pade   0  0.1p
CeWS   sume   0  30f
CeWV   vpe    0  20f
VeVP   vpe    0  {0.625 * vdd}
VeSUM  sume   0  dc {0.625 * vdd} ac 0
VeOUT  oute   0  dc {0.625 * vdd - vdd * 2.1 / 8} ac 1

* ==============================================================================
* Closed loop with an ideal vp, for the amplifier's input noise
* ==============================================================================
* A 1e8 H inductor closes the DC loop only. .noise refers the output noise to
* VVPN, the amplifier's non-inverting input, so the mux and pad resistances
* are counted with the amplifier.
XBN    en  ibnn  vdd  0  bias
XN     vpn  sumn  outn  rst  rstb  ibnn  en  vdd  0  chargeamp
XMN    padn  snsn1  snsn2  snsn3  sumn  vpn  sel  sel  en  vdd  0  mux4
XEN0   padn   vdd  0  esd_pad
XEN1   snsn1  vdd  0  esd_pad
XEN2   snsn2  vdd  0  esd_pad
XEN3   snsn3  vdd  0  esd_pad
CPN0   padn   0  150f
CPN1   snsn1  0  150f
CPN2   snsn2  0  150f
CPN3   snsn3  0  150f
CTN    padn   0  0.1p
CSN    padn   0  2.0p
CWSN   sumn   0  30f
CWVN   vpn    0  20f
VVPN   vpn    0  dc {0.625 * vdd} ac 1
LDCN   outn   sumn  1e8
CWON   outn   0  0.2p
RADN   outn   adcn  1k
CADN   adcn   0  2p

* one unit of Cf, for the kit's Cf at this corner
XCFREF 0 0 cap_cmim w=18.24u l=18.24u

.control
set num_threads=1
option sparse

* ------------------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------------------
* Every value is echoed in its own analysis, because a vector made with let
* belongs to the plot in which it was made. model/bench.py forms the figures.
op
let vsup = v(vdd)
let cf_kit = 16 * @c.xcfref.c1[capacitance]
let leak_mid = i(vmsum)
let leak_end = i(vesum)
let out_end = v(oute)
echo "raw_vdd = $&vsup"
echo "raw_cf_kit = $&cf_kit"
echo "raw_leak_mid = $&leak_mid"
echo "raw_leak_end = $&leak_end"
echo "raw_out_end = $&out_end"
show n : ids

* ------------------------------------------------------------------------------
* admittances at 1 kHz
* ------------------------------------------------------------------------------
ac lin 1 1k 1k
let gm = abs(real(i(vsout)))
let ysum = abs(imag(i(vssum)))
let go = abs(real(i(vmout)))
let yf = abs(imag(i(vmsum)))
let yout = abs(imag(i(vmout)))
let go_end = abs(real(i(veout)))
echo "raw_gm_mid = $&gm"
echo "raw_ysum_mid = $&ysum"
echo "raw_go_mid = $&go"
echo "raw_yf_mid = $&yf"
echo "raw_yout_mid = $&yout"
echo "raw_go_end = $&go_end"

* ------------------------------------------------------------------------------
* noise densities
* ------------------------------------------------------------------------------
* The amplifier's noise referred to vp at 1 kHz and near 1 MHz.
noise v(outn) vvpn dec 10 1k 10meg
setplot noise1
let count = length(frequency)
let index = 0
while index < count
  if frequency[index] < 1.01e6
    let s_high = inoise_spectrum[index] * inoise_spectrum[index]
    let f_high = frequency[index]
  end
  let index = index + 1
end
let s_low = inoise_spectrum[0] * inoise_spectrum[0]
let f_low = frequency[0]
echo "raw_s_in_low = $&s_low"
echo "raw_f_low = $&f_low"
echo "raw_s_in_high = $&s_high"
echo "raw_f_high = $&f_high"
setplot noise2
let total = onoise_total
echo "raw_ota_out_noise = $&total"

echo "model blocks done"
.endc
.end
