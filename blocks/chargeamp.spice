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
* The pair is kept small. During the plate edge the tail follows sum up by
* 0.35 V and XM1 pushes its gate charge into vp, which the DAC restores only
* slowly. With a 48 um^2 pair OUT crept up by 1 mV after the 400 ns point.
XMNB  ibn   ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=2   $ gm/ID 18 at L 2u (gm/ID table, tt): 1 uA a unit at 0.5 uA/um
XMN0  tail  ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=17  $ 18.9 uA at tt, 16.9 to 19.9 uA over the corners
XM1   f1    inp   tail  VSS  sg13_lv_nmos  w=14u   l=1u          $ gm/ID 20 at L 1u (gm/ID table, tt): 9.5 uA at 0.69 uA/um
XM2   f2    sum   tail  VSS  sg13_lv_nmos  w=14u   l=1u          $ 14 um^2 of gate leaks 6 pA at fast_hot

* ==============================================================================
* Folding sources and cascodes
* ==============================================================================
* Each source carries the whole tail current, so the output slews at the
* tail current in both directions.
XM3   f1    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=17  $ gm/ID 12 at L 2u (gm/ID table, tt): 1.2 uA a unit at 0.40 uA/um
XM4   f2    vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=17
XM5   a     vbpc  f1    VDD  sg13_lv_pmos  w=3u    l=1u    m=12  $ gm/ID 18 at L 1u (gm/ID table, tt): 11 uA at 0.30 uA/um
XM6   out   g6    f2    VDD  sg13_lv_pmos  w=3u    l=0.5u  m=3   $ gm/ID 14 at L 0.5u (gm/ID table, tt): 11 uA at 1.2 uA/um
XM7   a     vbnc  b1    VSS  sg13_lv_nmos  w=12u   l=2u          $ gm/ID 11 at L 2u (tt): wide for a small VDSAT
XM8   out   g8    b2    VSS  sg13_lv_nmos  w=6u    l=1u          $ gm/ID 15 at L 1u (gm/ID table, tt): 11 uA at 1.8 uA/um
XM9   b1    a     VSS   VSS  sg13_lv_nmos  w=12u   l=2u          $ gm/ID 15 at L 2u (tt), 12 at fast_hot: 11 uA at 0.94 uA/um
XM10  b2    a     VSS   VSS  sg13_lv_nmos  w=12u   l=2u

* ==============================================================================
* Cascode bias
* ==============================================================================
* The cascode gates are replicas over a long device in triode, so the folding
* nodes sit near VDD - 0.2 V and b1 near 0.2 V at every corner.
XMB1  vbp   ibn   VSS   VSS  sg13_lv_nmos  w=2u    l=2u    m=1
XMB2  vbp   vbp   VDD   VDD  sg13_lv_pmos  w=3u    l=2u    m=1   $ unit of XM3, mirror ratio 17
XMB3  vbpc  ibn   VSS   VSS  sg13_lv_nmos  w=1u    l=2u    m=1   $ 0.54 uA at tt
XMB4  vbpc  vbpc  q1    VDD  sg13_lv_pmos  w=1.5u  l=1u          $ XM5 at about its current density
XMB5  q1    vbpc  VDD   VDD  sg13_lv_pmos  w=0.5u  l=3u          $ sets about 0.2 V across XM3 and XM4
XMB6  vbnc  vbp   VDD   VDD  sg13_lv_pmos  w=1.5u  l=2u    m=1   $ 0.66 uA at tt
XMB7  vbnc  vbnc  q2    VSS  sg13_lv_nmos  w=0.6u  l=2u          $ XM7 at about its current density
XMB8  q2    vbnc  VSS   VSS  sg13_lv_nmos  w=0.5u  l=16u         $ sets about 0.2 V across XM9

* ==============================================================================
* NMOS cascode boost
* ==============================================================================
* The kit's NMOS gives gm/gds near 30 even at L 2u, so the output cascodes
* are boosted to keep 60 dB of gain from 0.35 V to 0.75 V at slow_cold. This
* loop holds b2 at b1 with a PMOS pair, which works with inputs near 0.2 V.
* Both boosted cascodes are short, so that each boost amplifier drives less
* than 10 um^2 of gate and settles inside a read on 0.3 uA a side.
XMG0  gs    vbp   VDD   VDD  sg13_lv_pmos  w=1.5u  l=2u    m=1   $ 0.65 uA at tt
XMG1  g8    b2    gs    VDD  sg13_lv_pmos  w=0.3u  l=2u          $ gm/ID 8 at L 2u (gm/ID table, tt): high VSG leaves room for g8 at slow_cold
XMG2  gd8   b1    gs    VDD  sg13_lv_pmos  w=0.3u  l=2u
XMG3  gd8   gd8   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u
XMG4  g8    gd8   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u

* ==============================================================================
* PMOS cascode boost
* ==============================================================================
* f1 and f2 are shifted down by NMOS followers to suit a PMOS pair, whose
* output drives XM6 so that f2 is held at f1.
XMF1  VDD   f2    lf2   VSS  sg13_lv_nmos  w=1u    l=0.5u        $ weak inversion at L 0.5u (gm/ID table, tt): 0.29 uA
XMF2  VDD   f1    lf1   VSS  sg13_lv_nmos  w=1u    l=0.5u
XMF3  lf2   ibn   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u          $ 0.29 uA at tt
XMF4  lf1   ibn   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u
XMH0  hs    vbp   VDD   VDD  sg13_lv_pmos  w=1.5u  l=2u    m=1   $ 0.54 uA at tt
XMH1  g6    lf2   hs    VDD  sg13_lv_pmos  w=1u    l=1u          $ gm/ID 18 at L 1u (gm/ID table, tt): 0.27 uA at 0.27 uA/um
XMH2  gd6   lf1   hs    VDD  sg13_lv_pmos  w=1u    l=1u
XMH3  gd6   gd6   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u
XMH4  g6    gd6   VSS   VSS  sg13_lv_nmos  w=0.5u  l=2u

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
