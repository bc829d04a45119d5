* ------------------------------------------------------------------------------
* mux4.spice : four-channel T-switch mux with pad parking
* ------------------------------------------------------------------------------
.subckt mux4 sns0 sns1 sns2 sns3 sum vp sel0 sel1 en VDD VSS

* ==============================================================================
* Select decode
* ==============================================================================
XIS0N   sel0b     sel0      VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ logic only, select settles within the reset phase
XIS0P   sel0b     sel0      VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XIS1N   sel1b     sel1      VSS       VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XIS1P   sel1b     sel1      VDD       VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* channel 0 enable
XNA0    na0       en        VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ NAND3 stack, twice the inverter width
XNB0    nb0       sel1b     na0       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNC0    selb0     sel0b     nb0       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPA0    selb0     en        VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPB0    selb0     sel1b     VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPC0    selb0     sel0b     VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XON0    on0       selb0     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ drives the switch gates of one channel
XOP0    on0       selb0     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XFN0    off0      on0       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XFP0    off0      on0       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSNP0   son0      selb0     VDD       VDD  sg13_lv_pmos  w=0.3u  l=10u    ng=1   $ about 1 uA into 0.13 pF, turns the sum side on in 146 to 241 ns (mux testbench)
XSNN0   son0      selb0     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ turns off at once
XSFP0   soff0     on0       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ turns off at once
XSFA0   soff0     on0       sfa0      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1   $ three in series, about as slow as XSNP
XSFB0   sfa0      on0       sfb0      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFC0   sfb0      on0       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XCSN0   son0      VSS       cap_cmim                     w=8u    l=8u            $ about 96 fF at 1.5 fF/um^2, sets the ramp with the gate load
XCSF0   soff0     VSS       cap_cmim                     w=8u    l=8u

* channel 1 enable
XNA1    na1       en        VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNB1    nb1       sel1b     na1       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNC1    selb1     sel0      nb1       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPA1    selb1     en        VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPB1    selb1     sel1b     VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPC1    selb1     sel0      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XON1    on1       selb1     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOP1    on1       selb1     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XFN1    off1      on1       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XFP1    off1      on1       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSNP1   son1      selb1     VDD       VDD  sg13_lv_pmos  w=0.3u  l=10u    ng=1
XSNN1   son1      selb1     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XSFP1   soff1     on1       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSFA1   soff1     on1       sfa1      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFB1   sfa1      on1       sfb1      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFC1   sfb1      on1       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XCSN1   son1      VSS       cap_cmim                     w=8u    l=8u
XCSF1   soff1     VSS       cap_cmim                     w=8u    l=8u

* channel 2 enable
XNA2    na2       en        VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNB2    nb2       sel1      na2       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNC2    selb2     sel0b     nb2       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPA2    selb2     en        VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPB2    selb2     sel1      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPC2    selb2     sel0b     VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XON2    on2       selb2     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOP2    on2       selb2     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XFN2    off2      on2       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XFP2    off2      on2       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSNP2   son2      selb2     VDD       VDD  sg13_lv_pmos  w=0.3u  l=10u    ng=1
XSNN2   son2      selb2     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XSFP2   soff2     on2       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSFA2   soff2     on2       sfa2      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFB2   sfa2      on2       sfb2      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFC2   sfb2      on2       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XCSN2   son2      VSS       cap_cmim                     w=8u    l=8u
XCSF2   soff2     VSS       cap_cmim                     w=8u    l=8u

* channel 3 enable
XNA3    na3       en        VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNB3    nb3       sel1      na3       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XNC3    selb3     sel0      nb3       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPA3    selb3     en        VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPB3    selb3     sel1      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPC3    selb3     sel0      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XON3    on3       selb3     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOP3    on3       selb3     VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XFN3    off3      on3       VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XFP3    off3      on3       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSNP3   son3      selb3     VDD       VDD  sg13_lv_pmos  w=0.3u  l=10u    ng=1
XSNN3   son3      selb3     VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XSFP3   soff3     on3       VDD       VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XSFA3   soff3     on3       sfa3      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFB3   sfa3      on3       sfb3      VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XSFC3   sfb3      on3       VSS       VSS  sg13_lv_nmos  w=0.3u  l=10u    ng=1
XCSN3   son3      VSS       cap_cmim                     w=8u    l=8u
XCSF3   soff3     VSS       cap_cmim                     w=8u    l=8u

* ==============================================================================
* Channel switches
* ==============================================================================
* The sum-side gates of a channel turn on slowly (son, soff) and off at once.
* A newly selected pad arrives parked at VSS while the reset is closed, and a
* prompt join pulled OUT to -0.34 V at fast_hot. The NMOS then follows its
* rising gate as a source follower, so the pad is charged at a rate the
* amplifier can supply.
* At slow_cold only the PMOS conducts near 5/8 VDD (|VGS| 0.66 V is close to
* gm/ID 12 at L 0.13u in the gm/ID table, slow_cold), so its width sets the
* path resistance. The width stops at 12 um because each selected gate draws
* about 170 pA from the path at fast_hot through its gate oxide.

* channel 0 T-switch
XT1N0   sns0      on0       mid0      VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ conducts above 5/8 VDD and at fast corners
XT1P0   sns0      off0      mid0      VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4   $ 1.5 kOhm at slow_cold, 3 um fingers
XT2N0   mid0      son0      sum       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ as the pad side
XT2P0   mid0      soff0     sum       VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4   $ as the pad side
XHN0    mid0      off0      vp        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ carries only leakage, minimum size
XHP0    mid0      on0       vp        VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1   $ keeps mid at vp when NMOS is weak

* channel 1 T-switch
XT1N1   sns1      on1       mid1      VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT1P1   sns1      off1      mid1      VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XT2N1   mid1      son1      sum       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT2P1   mid1      soff1     sum       VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XHN1    mid1      off1      vp        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XHP1    mid1      on1       vp        VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* channel 2 T-switch
XT1N2   sns2      on2       mid2      VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT1P2   sns2      off2      mid2      VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XT2N2   mid2      son2      sum       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT2P2   mid2      soff2     sum       VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XHN2    mid2      off2      vp        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XHP2    mid2      on2       vp        VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* channel 3 T-switch
XT1N3   sns3      on3       mid3      VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT1P3   sns3      off3      mid3      VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XT2N3   mid3      son3      sum       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XT2P3   mid3      soff3     sum       VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=4
XHN3    mid3      off3      vp        VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XHP3    mid3      on3       vp        VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* ==============================================================================
* Pad parking
* ==============================================================================
* The park node is pulled to VDD while the channel is selected, so the pad-side
* NMOS sees a negative gate-source voltage and carries no subthreshold current.

* channel 0 park
XKA0    sns0      off0      park0     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ pair is 1.4 to 1.7 kOhm, parked pad settles in 7 ns
XKB0    park0     off0      VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKP0    park0     off0      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ holds park node, leakage load only

* channel 1 park
XKA1    sns1      off1      park1     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKB1    park1     off1      VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKP1    park1     off1      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* channel 2 park
XKA2    sns2      off2      park2     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKB2    park2     off2      VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKP2    park2     off2      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* channel 3 park
XKA3    sns3      off3      park3     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKB3    park3     off3      VSS       VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XKP3    park3     off3      VDD       VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================
CWSUM   sum       VSS       10f             $ sum bus over four channels, about 50 um of metal 2
CWMID0  mid0      VSS       2f              $ T-switch middle node, about 10 um
CWMID1  mid1      VSS       2f
CWMID2  mid2      VSS       2f
CWMID3  mid3      VSS       2f
CWON0   on0       VSS       3f              $ gate line along the switches, about 15 um
CWOFF0  off0      VSS       3f
CWON1   on1       VSS       3f
CWOFF1  off1      VSS       3f
CWON2   on2       VSS       3f
CWOFF2  off2      VSS       3f
CWON3   on3       VSS       3f
CWOFF3  off3      VSS       3f
.ends mux4
