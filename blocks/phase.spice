* ------------------------------------------------------------------------------
* phase.spice : non-overlap phases, switch drivers and select latch
* ------------------------------------------------------------------------------
.subckt phase rst_req drv_req sel0_req sel1_req rst rstb drv sel0 sel1 VDD VSS

* ==============================================================================
* Request inputs
* ==============================================================================
XIRN    rqb       rst_req   VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ input gates only
XIRP    rqb       rst_req   VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XIDN    dqb       drv_req   VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XIDP    dqb       drv_req   VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Reset phase
* ==============================================================================
* reset request gated by the other phase
XGRN1   gor       rqb       VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ NOR2
XGRN2   gor       drv       VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XGRP1   gpr       rqb       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ series pair, twice the inverter width
XGRP2   gor       drv       gpr       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* rising edge delayed, falling edge prompt
XDRP    rampr     gor       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ recharges the ramp at once on a falling request
XDRN    rampr     gor       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1   $ long channel discharge sets the gap, 15 to 30 ns
XCR     rampr     VSS       cap_cmim                     w=8u    l=8u            $ about 96 fF at 1.5 fF/um^2
XTRN    later     rampr     VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ threshold near VDD/2
XTRP    later     rampr     VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XTRN2   latebr    later     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XTRP2   latebr    later     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* reset switch drivers
XORN    rst       latebr    VSS       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ reset switch gates, about 60 fF each
XORP    rst       latebr    VDD       VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1
XOBN    rstb      later     VSS       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XOBP    rstb      later     VDD       VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1

* ==============================================================================
* Plate phase
* ==============================================================================
* plate request gated by the other phase
XGDN1   god       dqb       VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XGDN2   god       rst       VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XGDP1   gpd       dqb       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XGDP2   god       rst       gpd       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* rising edge delayed, falling edge prompt
XDDP    rampd     god       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XDDN    rampd     god       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XCD     rampd     VSS       cap_cmim                     w=8u    l=8u
XTDN    lated     rampd     VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XTDP    lated     rampd     VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XTDN2   latebd    lated     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XTDP2   latebd    lated     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* plate driver input
XODN    drv       latebd    VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ 15 fF load
XODP    drv       latebd    VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ==============================================================================
* Select registers
* ==============================================================================
* The master follows the request while the reset is open and the slave passes
* it on when rst rises. A plain latch on rst would race the logic, which updates
* the request at the CLK fall, about 1 ns before rst falls.

* bit 0
XS0IN   d0        sel0_req  VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ input gates only
XS0IP   d0        sel0_req  VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM0AN   d0        rstb      m0        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ master, open while rst is low
XM0AP   d0        rst       m0        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XM0IN   mb0       m0        VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM0IP   mb0       m0        VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM0FN   mf0       mb0       VSS       VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ keeper
XM0FP   mf0       mb0       VDD       VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XM0KN   mf0       rst       m0        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XM0KP   mf0       rstb      m0        VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XL0AN   mb0       rst       s0        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ slave, open while rst is high
XL0AP   mb0       rstb      s0        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XL0IN   sb0       s0        VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL0IP   sb0       s0        VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XL0FN   sf0       sb0       VSS       VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XL0FP   sf0       sb0       VDD       VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XL0KN   sf0       rstb      s0        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XL0KP   sf0       rst       s0        VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XO0N    sel0      sb0       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ 20 fF mux select load
XO0P    sel0      sb0       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* bit 1
XS1IN   d1        sel1_req  VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XS1IP   d1        sel1_req  VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM1AN   d1        rstb      m1        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM1AP   d1        rst       m1        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XM1IN   mb1       m1        VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM1IP   mb1       m1        VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM1FN   mf1       mb1       VSS       VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XM1FP   mf1       mb1       VDD       VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XM1KN   mf1       rst       m1        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XM1KP   mf1       rstb      m1        VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XL1AN   mb1       rst       s1        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL1AP   mb1       rstb      s1        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XL1IN   sb1       s1        VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL1IP   sb1       s1        VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XL1FN   sf1       sb1       VSS       VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XL1FP   sf1       sb1       VDD       VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XL1KN   sf1       rstb      s1        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XL1KP   sf1       rst       s1        VDD  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XO1N    sel1      sb1       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XO1P    sel1      sb1       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================
CWRR    rampr     VSS       2f              $ ramp node beside its capacitor
CWRD    rampd     VSS       2f
CWFB1   rst       VSS       5f              $ clock lines to the select registers, about 25 um
CWFB2   rstb      VSS       5f
.ends phase
