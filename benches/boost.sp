laksense boost bench
* ------------------------------------------------------------------------------
* boost.sp : loop gain of both gain-boost loops
* ------------------------------------------------------------------------------

* ==============================================================================
* Method
* ==============================================================================
* The boost loops close inside the amplifier, so they are not cut. An AC
* current goes into the loop node (b2 or f2) of one instance, and into the
* same node of a twin in which the boost amplifier's sensed input is held at
* AC ground by a 1 F bench capacitor. With the twin's impedance Zd and the
* live one's Zc, the return ratio is T = Zd / Zc - 1. The NMOS loop is held
* at g8. The PMOS loop is held at lf2 and not at g6, because its boost
* amplifier also senses f1, which the main loop moves. With g6 held, that
* path would still return part of the signal and T would read low.

* ==============================================================================
* Supply and shared loads
* ==============================================================================
VDD    vdd      0  {vdd}
VEN    en       0  {vdd}
VCL    closed   0  {vdd}
VOP    open     0  0

* ==============================================================================
* Unity feedback at 5/8 VDD, reset closed, ADC attached
* ==============================================================================
* NMOS loop, live and held at g8
XB1    en  ibn1  vdd  0  bias
X1     vp1  sum1  out1  closed  open  ibn1  en  vdd  0  chargeamp
VP1    vp1_s  0  {0.625*vdd}
RP1    vp1_s  vp1  40k
CP1    vp1    0    1.1p
RPL1   pl1    0    2.9k
CPL1   pl1    0    6.5p
CSN1   pl1    pad1  3p
CPD1   pad1   0    0.3p
RMX1   pad1   sum1  2k
CSM1   sum1   0    0.2p
CW1    out1   0    0.2p
RAD1   out1   adc1  1k
CAD1   adc1   0    2p
IIN1   0      x1.b2  dc 0 ac 1

XB2    en  ibn2  vdd  0  bias
X2     vp2  sum2  out2  closed  open  ibn2  en  vdd  0  chargeamp
VP2    vp2_s  0  {0.625*vdd}
RP2    vp2_s  vp2  40k
CP2    vp2    0    1.1p
RPL2   pl2    0    2.9k
CPL2   pl2    0    6.5p
CSN2   pl2    pad2  3p
CPD2   pad2   0    0.3p
RMX2   pad2   sum2  2k
CSM2   sum2   0    0.2p
CW2    out2   0    0.2p
RAD2   out2   adc2  1k
CAD2   adc2   0    2p
IIN2   0      x2.b2  dc 0 ac 1
CHD2   x2.g8  0    1

* PMOS loop, live and held at lf2
XB3    en  ibn3  vdd  0  bias
X3     vp3  sum3  out3  closed  open  ibn3  en  vdd  0  chargeamp
VP3    vp3_s  0  {0.625*vdd}
RP3    vp3_s  vp3  40k
CP3    vp3    0    1.1p
RPL3   pl3    0    2.9k
CPL3   pl3    0    6.5p
CSN3   pl3    pad3  3p
CPD3   pad3   0    0.3p
RMX3   pad3   sum3  2k
CSM3   sum3   0    0.2p
CW3    out3   0    0.2p
RAD3   out3   adc3  1k
CAD3   adc3   0    2p
IIN3   0      x3.f2  dc 0 ac 1

XB4    en  ibn4  vdd  0  bias
X4     vp4  sum4  out4  closed  open  ibn4  en  vdd  0  chargeamp
VP4    vp4_s  0  {0.625*vdd}
RP4    vp4_s  vp4  40k
CP4    vp4    0    1.1p
RPL4   pl4    0    2.9k
CPL4   pl4    0    6.5p
CSN4   pl4    pad4  3p
CPD4   pad4   0    0.3p
RMX4   pad4   sum4  2k
CSM4   sum4   0    0.2p
CW4    out4   0    0.2p
RAD4   out4   adc4  1k
CAD4   adc4   0    2p
IIN4   0      x4.f2  dc 0 ac 1
CHD4   x4.lf2  0    1

* ==============================================================================
* End of a 3 pF read, reset open
* ==============================================================================
* A bench-only 1e8 H inductor closes the DC loop through a source that holds
* OUT 3/8 VDD below vp. It is open at every frequency of the sweep.
XB5    en  ibn5  vdd  0  bias
X5     vp5  sum5  out5  open  closed  ibn5  en  vdd  0  chargeamp
VP5    vp5_s  0  {0.625*vdd}
RP5    vp5_s  vp5  40k
CP5    vp5    0    1.1p
RPL5   pl5    0    2.9k
CPL5   pl5    0    6.5p
CSN5   pl5    pad5  3p
CPD5   pad5   0    0.3p
RMX5   pad5   sum5  2k
CSM5   sum5   0    0.2p
CW5    out5   0    0.2p
RAD5   out5   adc5  1k
CAD5   adc5   0    2p
VSH5   dc5    out5  {0.375*vdd}
LDC5   dc5    sum5  1e8
IIN5   0      x5.b2  dc 0 ac 1

XB6    en  ibn6  vdd  0  bias
X6     vp6  sum6  out6  open  closed  ibn6  en  vdd  0  chargeamp
VP6    vp6_s  0  {0.625*vdd}
RP6    vp6_s  vp6  40k
CP6    vp6    0    1.1p
RPL6   pl6    0    2.9k
CPL6   pl6    0    6.5p
CSN6   pl6    pad6  3p
CPD6   pad6   0    0.3p
RMX6   pad6   sum6  2k
CSM6   sum6   0    0.2p
CW6    out6   0    0.2p
RAD6   out6   adc6  1k
CAD6   adc6   0    2p
VSH6   dc6    out6  {0.375*vdd}
LDC6   dc6    sum6  1e8
IIN6   0      x6.b2  dc 0 ac 1
CHD6   x6.g8  0    1

XB7    en  ibn7  vdd  0  bias
X7     vp7  sum7  out7  open  closed  ibn7  en  vdd  0  chargeamp
VP7    vp7_s  0  {0.625*vdd}
RP7    vp7_s  vp7  40k
CP7    vp7    0    1.1p
RPL7   pl7    0    2.9k
CPL7   pl7    0    6.5p
CSN7   pl7    pad7  3p
CPD7   pad7   0    0.3p
RMX7   pad7   sum7  2k
CSM7   sum7   0    0.2p
CW7    out7   0    0.2p
RAD7   out7   adc7  1k
CAD7   adc7   0    2p
VSH7   dc7    out7  {0.375*vdd}
LDC7   dc7    sum7  1e8
IIN7   0      x7.f2  dc 0 ac 1

XB8    en  ibn8  vdd  0  bias
X8     vp8  sum8  out8  open  closed  ibn8  en  vdd  0  chargeamp
VP8    vp8_s  0  {0.625*vdd}
RP8    vp8_s  vp8  40k
CP8    vp8    0    1.1p
RPL8   pl8    0    2.9k
CPL8   pl8    0    6.5p
CSN8   pl8    pad8  3p
CPD8   pad8   0    0.3p
RMX8   pad8   sum8  2k
CSM8   sum8   0    0.2p
CW8    out8   0    0.2p
RAD8   out8   adc8  1k
CAD8   adc8   0    2p
VSH8   dc8    out8  {0.375*vdd}
LDC8   dc8    sum8  1e8
IIN8   0      x8.f2  dc 0 ac 1
CHD8   x8.lf2  0    1

.control
option sparse
save v(vdd) v(out1) v(out5)
op
let vsup = v(vdd)
let out_mid = v(out1)
let out_end = v(out5)
let ok = 1
if abs(out_mid - 0.625 * vsup) > 0.02 | abs(out_end - 0.25 * vsup) > 0.02
  let ok = 0
end
set op_ok = "$&ok"
set out_mid = "$&out_mid"
set out_end = "$&out_end"

save v(x1.b2) v(x2.b2) v(x3.f2) v(x4.f2) v(x5.b2) v(x6.b2) v(x7.f2) v(x8.f2)
ac dec 40 1k 10g

let ok = $op_ok

* ------------------------------------------------------------------------------
* return ratios
* ------------------------------------------------------------------------------
let t_n_mid = v(x2.b2) / v(x1.b2) - 1
let t_p_mid = v(x4.f2) / v(x3.f2) - 1
let t_n_end = v(x6.b2) / v(x5.b2) - 1
let t_p_end = v(x8.f2) / v(x7.f2) - 1

* ------------------------------------------------------------------------------
* phase margin at the first unity crossing of each
* ------------------------------------------------------------------------------
* A loop whose gain starts below 2 or whose phase does not start near zero
* voids the figure, since its margin would mean nothing.
let pm_worst = 1e3
foreach loop n_mid p_mid n_end p_end
  let mag_{$loop} = mag(t_{$loop})
  let ph_{$loop} = cph(t_{$loop}) * 180 / pi
  let gain_lf = mag_{$loop}[0]
  let phase_lf = ph_{$loop}[0]
  let f_unity = 0
  let ph_unity = -1e3
  meas ac f_unity when mag_{$loop}=1 fall=1 > /dev/null
  if gain_lf < 2 | abs(phase_lf) > 30 | f_unity < 1k
    let ok = 0
  else
    meas ac ph_unity find ph_{$loop} at=$&f_unity > /dev/null
    let pm_now = 180 + ph_unity
    let pm_{$loop} = pm_now
    let fu_{$loop} = f_unity / 1e6
    if ph_unity < -900
      let ok = 0
    end
    if pm_now < pm_worst
      let pm_worst = pm_now
    end
  end
end

if ok = 1
  let pm_n = pm_n_mid
  if pm_n_end < pm_n
    let pm_n = pm_n_end
  end
  let pm_p = pm_p_mid
  if pm_p_end < pm_p
    let pm_p = pm_p_end
  end
  echo "pm_deg = $&pm_worst"
  echo "pm_nboost_deg = $&pm_n"
  echo "pm_pboost_deg = $&pm_p"
  echo "pm_nboost_mid_deg = $&pm_n_mid"
  echo "pm_nboost_end_deg = $&pm_n_end"
  echo "pm_pboost_mid_deg = $&pm_p_mid"
  echo "pm_pboost_end_deg = $&pm_p_end"
  echo "fu_nboost_mid_mhz = $&fu_n_mid"
  echo "fu_pboost_mid_mhz = $&fu_p_mid"
end
echo "out_mid_v = $out_mid"
echo "out_end_v = $out_end"
.endc
.end
