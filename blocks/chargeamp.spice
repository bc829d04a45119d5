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
XMNB  ibn   ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=5   $ gm/ID 18 at L 2u (tt): 1 uA a unit at 0.5 uA/um
XMN0  tail  ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=18  $ tail near 18 uA, 20 uA at tt from its higher VDS
XM1   f1    inp   tail  VSS  sg13_lv_nmos  w=24u   l=2u          $ gm/ID 20 at L 2u (tt), 25 at slow_cold: 10 uA at 0.42 uA/um
XM2   f2    sum   tail  VSS  sg13_lv_nmos  w=24u   l=2u          $ 48 um^2 of gate leaks 20 pA at fast_hot

* ==============================================================================
* Folding sources and cascodes
* ==============================================================================
* Each source carries the whole tail current, so the output slews at the
* tail current in both directions.
XM3   f1    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=18  $ gm/ID 12 at L 2u (gm/ID table, tt): 1.2 uA a unit at 0.39 uA/um
XM4   f2    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=18
XM5   a     vbpc  f1    VDD  sg13_lv_pmos  w=3u    l=1u    m=12  $ gm/ID 17 at L 1u (tt): 11 uA at 0.31 uA/um
XM6   out   g6    f2    VDD  sg13_lv_pmos  w=3u    l=1u    m=12  $ gate from the boost loop
XM7   a     vbnc  b1    VSS  sg13_lv_nmos  w=12u   l=2u          $ gm/ID 11 at L 2u (tt): wide for a small VDSAT
XM8   out   g8    b2    VSS  sg13_lv_nmos  w=12u   l=2u          $ gm/ID 15 at L 2u (tt), gate from the boost loop
XM9   b1    a     VSS   VSS  sg13_lv_nmos  w=12u   l=2u          $ gm/ID 15 at L 2u (tt), 12 at fast_hot: 11 uA at 0.94 uA/um
XM10  b2    a     VSS   VSS  sg13_lv_nmos  w=12u   l=2u

* ==============================================================================
* Cascode bias
* ==============================================================================
* The cascode gates are replicas over a long device in triode, so the folding
* nodes sit near VDD - 0.2 V and b1 near 0.2 V at every corner.
XMB1  vbp   ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=1
XMB2  vbp   vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=1   $ unit of XM3, mirror ratio 18
XMB3  vbpc  ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=1
XMB4  vbpc  vbpc  q1    VDD  sg13_lv_pmos  w=3u    l=1u          $ unit of XM5 at its current density
XMB5  q1    vbpc  VDD   VDD  sg13_lv_pmos  w=1u    l=3u          $ sets about 0.2 V across XM3 and XM4
XMB6  vbnc  vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=1
XMB7  vbnc  vbnc  q2    VSS  sg13_lv_nmos  w=1.2u  l=2u          $ XM7 at its current density
XMB8  q2    vbnc  VSS   VSS  sg13_lv_nmos  w=0.5u  l=8u          $ sets about 0.2 V across XM9

* ==============================================================================
* NMOS cascode boost
* ==============================================================================
* The kit's NMOS gives gm/gds near 30 even at L 2u, so the output cascodes
* are boosted to keep 60 dB of gain from 0.35 V to 0.75 V at slow_cold. This
* loop holds b2 at b1 with a PMOS pair, which works with inputs near 0.2 V.
XMG0  gs    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=1   $ 1.2 uA at tt
XMG1  g8    b2    gs    VDD  sg13_lv_pmos  w=0.3u  l=2u          $ gm/ID 7 at L 2u (tt): high VSG leaves room for g8 at slow_cold
XMG2  gd8   b1    gs    VDD  sg13_lv_pmos  w=0.3u  l=2u
XMG3  gd8   gd8   VSS   VSS  sg13_lv_nmos  w=1u    l=2u
XMG4  g8    gd8   VSS   VSS  sg13_lv_nmos  w=1u    l=2u

* ==============================================================================
* PMOS cascode boost
* ==============================================================================
* f1 and f2 are shifted down by NMOS followers to suit a PMOS pair, whose
* output drives XM6 so that f2 is held at f1.
XMF1  VDD   f2    lf2   VSS  sg13_lv_nmos  w=1u    l=0.5u        $ gm/ID 24 at L 0.5u (tt)
XMF2  VDD   f1    lf1   VSS  sg13_lv_nmos  w=1u    l=0.5u
XMF3  lf2   ibn   VSS   VSS  sg13_lv_nmos  w=1u    l=2u          $ 0.55 uA at tt
XMF4  lf1   ibn   VSS   VSS  sg13_lv_nmos  w=1u    l=2u
XMH0  hs    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=2   $ 2.2 uA at tt, for a loop faster than the amplifier
XMH1  g6    lf2   hs    VDD  sg13_lv_pmos  w=4u    l=1u          $ gm/ID 18 at L 1u (tt): 1.1 uA at 0.28 uA/um
XMH2  gd6   lf1   hs    VDD  sg13_lv_pmos  w=4u    l=1u
XMH3  gd6   gd6   VSS   VSS  sg13_lv_nmos  w=2u    l=2u
XMH4  g6    gd6   VSS   VSS  sg13_lv_nmos  w=2u    l=2u

* ==============================================================================
* Reset switch
* ==============================================================================
* Sized for 1.9 kOhm at slow_cold, where the NMOS is nearly off at 5/8 VDD.
* With 10 kOhm the switch and Cf put a 12% slow tail on the output in unity
* feedback. Its injection is shared by about 10 pF, and with 0.4 V across it
* at fast_hot both halves are reverse biased, so it leaks 33 pA.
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

* bottom plates to substrate, estimated
CBP   out   VSS   40f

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
