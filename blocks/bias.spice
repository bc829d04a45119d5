* ------------------------------------------------------------------------------
* bias.spice : compensated tail reference with start-up and enable
* ------------------------------------------------------------------------------
.subckt bias en ibn VDD VSS

* ==============================================================================
* Enable
* ==============================================================================
XMI1  enb  en   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMI2  enb  en   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* ==============================================================================
* PTAT core
* ==============================================================================
* Beta multiplier in weak inversion, I = n UT ln(8) / R1, about 0.45 uA at tt.
XMN1  ng   ng   VSS  VSS  sg13_lv_nmos  w=2u    l=1u    m=1   $ weak inversion at L 1u (gm/ID table, tt): 0.45 uA at 0.22 uA/um
XMN2  pg   ng   rs   VSS  sg13_lv_nmos  w=2u    l=1u    m=8   $ same unit, ratio 8 sets n UT ln(8) across R1
XR1   rs   VSS  VSS  rppd  w=0.5u  l=34u    b=9              $ 176 kOhm at tt, kit rppd so the current follows R and T
XMP1  ng   pg   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=2   $ gm/ID 15 at L 2u (gm/ID table, tt): 0.45 uA at 0.22 uA/um
XMP2  pg   pg   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=2   $ L 2u keeps the supply sensitivity low

* ==============================================================================
* Threshold-referenced core
* ==============================================================================
* I = VGS(MA) / R2, which falls with temperature and with a fast process. The
* output takes 3 units of the PTAT current and 7 of this one, a PTAT share
* that lifts the tail at fast and hot corners, where this current is lowest.
* R1 and R2 then set the total so that the tail at slow_cold stays above 16 uA.
XMP3  y    pg   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=1   $ 0.22 uA into MA from the PTAT core
XMA   y    x    VSS  VSS  sg13_lv_nmos  w=1u    l=2u    m=1   $ gm/ID 22 at L 2u (gm/ID table, tt): VGS near 0.25 V, low VT of the long device
XMB   pc   y    x    VSS  sg13_lv_nmos  w=4u    l=1u    m=1   $ weak inversion at L 1u (gm/ID table, tt): follower, little headroom at slow_cold
XR2   x    VSS  VSS  rppd  w=0.5u  l=122.5u b=9              $ 626 kOhm at tt, for 0.39 uA
XMP4  pc   pc   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=2   $ same unit as the PTAT mirror

* ==============================================================================
* Output
* ==============================================================================
XMO1  ibn  pg   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=3   $ 0.68 uA of PTAT current at tt
XMO2  ibn  pc   VDD  VDD  sg13_lv_pmos  w=1u    l=2u    m=7   $ 1.38 uA of threshold-referenced current at tt

* ==============================================================================
* Start-up
* ==============================================================================
* st is pulled up by about 0.15 uA and held low by XMS3 once the core runs.
XMS1  pg   st   ng   VSS  sg13_lv_nmos  w=0.5u  l=0.5u
XMS2A st   enb  s1   VDD  sg13_lv_pmos  w=0.15u l=10u          $ four long devices in series for a weak pull-up
XMS2B s1   enb  s2   VDD  sg13_lv_pmos  w=0.15u l=10u
XMS2C s2   enb  s3   VDD  sg13_lv_pmos  w=0.15u l=10u
XMS2D s3   enb  VDD  VDD  sg13_lv_pmos  w=0.15u l=10u
XMS3  st   ng   VSS  VSS  sg13_lv_nmos  w=2u    l=1u           $ same unit as XMN1, so it sinks far more than XMS2
XMS4  st   enb  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* ==============================================================================
* Off state
* ==============================================================================
XME1  pg   en   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME2  ng   enb  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XME3  pc   en   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME4  y    enb  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

.ends bias
