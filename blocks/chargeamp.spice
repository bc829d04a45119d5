* ------------------------------------------------------------------------------
* chargeamp.spice : folded-cascode charge amplifier with reset switch
* ------------------------------------------------------------------------------
.subckt chargeamp inp sum out rst rstb ibn en VDD VSS

* ==============================================================================
* Enable
* ==============================================================================
XMI1  enb   en    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMI2  enb   en    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* ==============================================================================
* Tail and input pair
* ==============================================================================
* The pair is kept small. During the plate edge the tail follows sum up and
* XM1 pushes its gate charge into vp, which the DAC restores only slowly, so
* a larger pair makes OUT creep after the 400 ns point.
XMNB  ibn   ibn   VSS   VSS  sg13_lv_nmos  w=1.5u  l=3u    m=4   $ gm/ID 18 (gm/ID table, L 2u, tt), 0.5 uA a unit; L 3u for output resistance
XMN0  tail  ibn   VSS   VSS  sg13_lv_nmos  w=1.5u  l=3u    m=35  $ 35:4 of ibn keeps the tail above 16 uA at the bottom code at slow_cold
XM1   f1    inp   tail  VSS  sg13_lv_nmos  w=14u   l=0.8u        $ gm/ID 21 at L 0.8u (op, tt): 9.3 uA, short for less gate charge into vp
XM2   f2    sum   tail  VSS  sg13_lv_nmos  w=14u   l=0.8u        $ 11 um^2 of gate on sum for low leakage

* ==============================================================================
* Folding sources and cascodes
* ==============================================================================
* Each folding source carries more than the whole tail, so the output slews
* at the tail current in both directions and neither cascode branch empties.
* The cascodes are short, which keeps their poles far above the unity-gain
* frequency with the reset closed and only the wire on OUT.
* XM8 is drawn as one finger. In 4 um fingers its VT is about 35 mV higher,
* which leaves XMG1 short of its margin with slow NMOS and fast PMOS at 85 C.
XM3   f1    vbp   VDD   VDD  sg13_lv_pmos  w=6u    l=1u    m=21  $ gm/ID 20 at L 1u (gm/ID table, tt): low VDSAT for 50 mV of margin at 1.08 V
XM4   f2    vbp   VDD   VDD  sg13_lv_pmos  w=6u    l=1u    m=21  $ 21:2 of XMB2, about 1.1 to 1.2 times the tail
XM5   a     vbpc  f1    VDD  sg13_lv_pmos  w=3u    l=0.5u  m=12  $ gm/ID 20 at L 0.5u (gm/ID table, tt): short for a fast mirror pole
XM6   out   g6    f2    VDD  sg13_lv_pmos  w=3u    l=0.25u m=14  $ gm/ID 23 at L 0.25u (gm/ID table, tt): low VDSAT and high fT, gain from the boost
XM8   out   g8    b2    VSS  sg13_lv_nmos  w=16u   l=0.5u        $ gm/ID 22 at L 0.5u (gm/ID table, tt): low VDSAT for the read end, gain from the boost

* ==============================================================================
* Bottom mirror
* ==============================================================================
* XM9 is a plain diode. A cascode on the diode side cannot keep 50 mV above
* VDSAT at fast_hot, where VGS of XM9 is below the two VDSAT together. The
* NMOS boost loop therefore holds b2 at the replica voltage q2 and not at
* the diode's drain. The current error from the unequal VDS is an offset
* inside the calibration loop.
XM9   a     a     VSS   VSS  sg13_lv_nmos  w=8u    l=1u          $ gm/ID 16 at L 1u (gm/ID table, tt): small gates keep the mirror pole high
XM10  b2    a     VSS   VSS  sg13_lv_nmos  w=8u    l=1u

* ==============================================================================
* Cascode bias
* ==============================================================================
* The folding current is set from ibn through a cascode whose gate is inp, so
* XMB1 sees the VDS of the tail at every code and the folding-to-tail ratio
* does not move over the DAC range. The PMOS cascode gate is a replica over
* a long device in triode, which keeps the folding sources at VDSAT plus at
* least 50 mV, and q2 comes from a second replica.
XMB1  t1    ibn   VSS   VSS  sg13_lv_nmos  w=1.5u  l=3u    m=4   $ four units of XMNB, 2 uA; area for the matching of the folding ratio
XMBC  vbp   inp   t1    VSS  sg13_lv_nmos  w=2.8u  l=0.8u        $ XM1 at its current density, so t1 tracks the tail node
XMB2  vbp   vbp   VDD   VDD  sg13_lv_pmos  w=6u    l=1u    m=2   $ two units of XM3, area for the matching of the folding ratio
XMB3  vbpc  ibn   VSS   VSS  sg13_lv_nmos  w=1.5u  l=3u    m=1   $ one unit of the ibn mirror, so its share of ibn holds over the corners
XMB4  vbpc  vbpc  q1    VDD  sg13_lv_pmos  w=1.5u  l=0.5u        $ XM5 at about its current density
XMB5  q1    vbpc  VDD   VDD  sg13_lv_pmos  w=0.74u l=4.1u        $ in triode, sets the VSD of XM3 and XM4, its width splits VDD - OUT with XM6 at 1.08 V
XMB6  vbnc  vbp   VDD   VDD  sg13_lv_pmos  w=1u    l=1u    m=1   $ a twelfth of XMB2, about 0.2 uA
XMB7  vbnc  vbnc  q2    VSS  sg13_lv_nmos  w=0.3u  l=8u          $ long diode, so q2 rises less with temperature than XMB8 alone sets it
XMB8  q2    vbnc  VSS   VSS  sg13_lv_nmos  w=0.25u l=31.1u       $ in triode, sets q2 and with it the VDS of XM10

* ==============================================================================
* NMOS cascode boost
* ==============================================================================
* The kit's NMOS gives gm/gds near 30 even at L 2u, so the output cascodes
* are boosted to keep 60 dB of gain from 0.35 V to 0.75 V at slow_cold. This
* loop holds b2 at q2 with a PMOS pair, which works with inputs near 0.2 V.
XMG0  gs    vbp   VDD   VDD  sg13_lv_pmos  w=2u    l=1u          $ a sixth of XMB2, about 0.4 uA
XMG1  g8    b2    gs    VDD  sg13_lv_pmos  w=0.3u  l=3.5u        $ gm/ID 9 at L 3.5u (op, tt): VSG above VGS(XM8) by VDSAT and 50 mV at sf, 1.08 V, 85 C
XMG2  gd8   q2    gs    VDD  sg13_lv_pmos  w=0.3u  l=3.5u
XMG3  gd8   gd8   VSS   VSS  sg13_lv_nmos  w=0.3u  l=6u          $ long, so the diode keeps 50 mV above VDSAT with fast NMOS at 85 C
XMG4  g8    gd8   VSS   VSS  sg13_lv_nmos  w=0.3u  l=6u
XCG8  g8    VSS   cap_cmim  w=5u  l=5u                           $ 37.5 fF at 1.5 fF/um^2, lowers the loop's unity gain for phase margin

* ==============================================================================
* PMOS cascode boost
* ==============================================================================
* f1 and f2 are shifted down by NMOS followers to suit a PMOS pair, whose
* output drives XM6 so that f2 is held at f1.
XMF1  VDD   f2    lf2   VSS  sg13_lv_nmos  w=0.3u  l=3u          $ long for a large VGS, so hs leaves room for XMH0 at slow_cold
XMF2  VDD   f1    lf1   VSS  sg13_lv_nmos  w=0.3u  l=3u
XMF3  lf2   ibn   VSS   VSS  sg13_lv_nmos  w=1u    l=2u          $ a unit of ibn at L 2u, about 0.5 uA, for a large VGS of XMF1 and a fast follower
XMF4  lf1   ibn   VSS   VSS  sg13_lv_nmos  w=1u    l=2u
XMH0  hs    vbp   VDD   VDD  sg13_lv_pmos  w=2u    l=1u          $ a sixth of XMB2, about 0.4 uA
XMH1  g6    lf2   hs    VDD  sg13_lv_pmos  w=3u    l=1u          $ gm/ID 26 at L 1u (gm/ID table, tt): low VSG for the headroom of XMH0
XMH2  gd6   lf1   hs    VDD  sg13_lv_pmos  w=3u    l=1u
XMH3  gd6   gd6   VSS   VSS  sg13_lv_nmos  w=0.3u  l=6u          $ long, so the diode keeps 50 mV above VDSAT with fast NMOS at 85 C
XMH4  g6    gd6   VSS   VSS  sg13_lv_nmos  w=0.3u  l=6u

* ==============================================================================
* Reset switch
* ==============================================================================
* Sized for 1.9 kOhm at slow_cold, where the NMOS is nearly off at 5/8 VDD.
* A 10 kOhm switch put a slow tail on the output in unity feedback with Cf.
* Its injection is shared by about 10 pF, and with 0.4 V across it at
* fast_hot both halves are reverse biased.
XMR1  sum   rst   out   VSS  sg13_lv_nmos  w=4u    l=0.13u
XMR2  sum   rstb  out   VDD  sg13_lv_pmos  w=10u   l=0.13u

* ==============================================================================
* Feedback capacitor
* ==============================================================================
XC1   sum  out  cap_cmim  w=18.24u  l=18.24u  $ 500 fF unit at 1.5 fF/um^2, top plate on sum
XC2   sum  out  cap_cmim  w=18.24u  l=18.24u
XC3   sum  out  cap_cmim  w=18.24u  l=18.24u
XC4   sum  out  cap_cmim  w=18.24u  l=18.24u
XC5   sum  out  cap_cmim  w=18.24u  l=18.24u
XC6   sum  out  cap_cmim  w=18.24u  l=18.24u
XC7   sum  out  cap_cmim  w=18.24u  l=18.24u
XC8   sum  out  cap_cmim  w=18.24u  l=18.24u
XC9   sum  out  cap_cmim  w=18.24u  l=18.24u
XC10  sum  out  cap_cmim  w=18.24u  l=18.24u
XC11  sum  out  cap_cmim  w=18.24u  l=18.24u
XC12  sum  out  cap_cmim  w=18.24u  l=18.24u
XC13  sum  out  cap_cmim  w=18.24u  l=18.24u
XC14  sum  out  cap_cmim  w=18.24u  l=18.24u
XC15  sum  out  cap_cmim  w=18.24u  l=18.24u
XC16  sum  out  cap_cmim  w=18.24u  l=18.24u


* ==============================================================================
* Off state
* ==============================================================================
XME1  ibn   enb   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XME2  vbp   en    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME3  vbpc  en    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME4  vbnc  enb   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XME5  g8    enb   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XME6  g6    en    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u

.ends chargeamp
