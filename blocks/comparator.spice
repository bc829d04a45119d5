* ------------------------------------------------------------------------------
* comparator.spice : StrongARM latch with SR output latch
* ------------------------------------------------------------------------------
.subckt comparator inp inn clk q VDD VSS

* ==============================================================================
* Clock buffer
* ==============================================================================
XB1N   clk_b   clk     VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u        $ one small gate on the logic output
XB1P   clk_b   clk     VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u
XB2N   clk_i   clk_b   VSS     VSS  sg13_lv_nmos  w=2u    l=0.13u        $ drives the tail and four precharge gates
XB2P   clk_i   clk_b   VDD     VDD  sg13_lv_pmos  w=4u    l=0.13u

* ==============================================================================
* Input isolation
* ==============================================================================
* Each gate sits on its own 0.5 pF behind 50 kOhm, so the kick of a strobe is
* taken by two equal local capacitors. Within a decision OUT shows only about
* 0.4 pF (its sensor is behind the mux resistance) against 0.97 pF on the tap,
* and without the isolation the trip lay 5 to 10 mV above the tap (calibration
* testbench at slow_cold, schematic).
XRIP   gp      inp     VSS  rppd          w=0.5u  l=96u   b=0    $ 50 kOhm at 260 Ohm/sq, 25 ns with XCIP
XRIN   gn      inn     VSS  rppd          w=0.5u  l=96u   b=0
XCIP   gp      VSS     cap_cmim           w=18.24u  l=18.24u     $ 0.5 pF unit of Cf, 30 fC kick gives 60 mV of common mode
XCIN   gn      VSS     cap_cmim           w=18.24u  l=18.24u

* ==============================================================================
* Latch
* ==============================================================================

* tail
XM0    tail    clk_i   VSS     VSS  sg13_lv_nmos  w=1u    l=0.5u         $ about 96 uA at slow_cold with the pair balanced

* input pair
XM1    x_p     gp      tail    VSS  sg13_lv_nmos  w=8u    l=1u     ng=2  $ gm/ID 11 at L 1u (gm/ID table, slow_cold): 48 uA at 6 uA/um
XM2    x_n     gn      tail    VSS  sg13_lv_nmos  w=8u    l=1u     ng=2  $ 8 um2 each, pair sigma 1.95 mV (kit delvto_mm 3.9 mV um)

* cross-coupled pair
XM3    o_p     o_n     x_p     VSS  sg13_lv_nmos  w=2u    l=0.5u         $ 1 um2, small share of the offset
XM4    o_n     o_p     x_n     VSS  sg13_lv_nmos  w=2u    l=0.5u
XM5    o_p     o_n     VDD     VDD  sg13_lv_pmos  w=2u    l=0.5u
XM6    o_n     o_p     VDD     VDD  sg13_lv_pmos  w=2u    l=0.5u

* precharge
XM7    o_p     clk_i   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u        $ resets a few tens of fF well within 500 ns
XM8    o_n     clk_i   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u
XM9    x_p     clk_i   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u
XM10   x_n     clk_i   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u

* ==============================================================================
* SR latch
* ==============================================================================
* Inverters give o_p and o_n the same load in either state of the latch. A
* NAND input on each node loads it through a channel that depends on q, which
* moved the trip point by 6.6 mV at tt.

* set and reset
XA1N   set     o_p     VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u        $ small and identical on o_p and o_n
XA1P   set     o_p     VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u
XA2N   reset   o_n     VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XA2P   reset   o_n     VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u

* NOR pair, holds while set and reset are low
XS1N1  q_b     set     VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u        $ minimum, q drives one logic input
XS1N2  q_b     q       VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XS1P1  s1      set     VDD     VDD  sg13_lv_pmos  w=2u    l=0.13u        $ two in series
XS1P2  q_b     q       s1      VDD  sg13_lv_pmos  w=2u    l=0.13u
XS2N1  q       reset   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XS2N2  q       q_b     VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XS2P1  s2      reset   VDD     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS2P2  q       q_b     s2      VDD  sg13_lv_pmos  w=2u    l=0.13u

.ends comparator
