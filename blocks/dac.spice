* ------------------------------------------------------------------------------
* dac.spice : 6-bit rppd string DAC around 5/8 VDD
* ------------------------------------------------------------------------------
.subckt dac code5 code4 code3 code2 code1 code0 en vp tap VDD VSS

* ==============================================================================
* Code inputs
* ==============================================================================

* bit 0
XI0AN    bit0_b     code0      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ one small gate on each logic output
XI0AP    bit0_b     code0      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI0BN    bit0       bit0_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ drives four NAND3 inputs
XI0BP    bit0       bit0_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* bit 1
XI1AN    bit1_b     code1      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI1AP    bit1_b     code1      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI1BN    bit1       bit1_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI1BP    bit1       bit1_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* bit 2
XI2AN    bit2_b     code2      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI2AP    bit2_b     code2      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI2BN    bit2       bit2_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI2BP    bit2       bit2_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* bit 3
XI3AN    bit3_b     code3      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI3AP    bit3_b     code3      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI3BN    bit3       bit3_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI3BP    bit3       bit3_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* bit 4
XI4AN    bit4_b     code4      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI4AP    bit4_b     code4      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI4BN    bit4       bit4_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI4BP    bit4       bit4_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* bit 5
XI5AN    bit5_b     code5      VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI5AP    bit5_b     code5      VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u
XI5BN    bit5       bit5_b     VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI5BP    bit5       bit5_b     VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* ==============================================================================
* Fine decoder, code2 to code0
* ==============================================================================

* fine 0
XF0P0    fine0_b    bit0_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  $ minimum, the load is at most eight switch gates
XF0P1    fine0_b    bit1_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF0P2    fine0_b    bit2_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF0N0    fine0_b    bit0_b     fine0_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u  $ three in series
XF0N1    fine0_x1   bit1_b     fine0_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF0N2    fine0_x2   bit2_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF0IN    fine0      fine0_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF0IP    fine0      fine0_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 1
XF1P0    fine1_b    bit0       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF1P1    fine1_b    bit1_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF1P2    fine1_b    bit2_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF1N0    fine1_b    bit0       fine1_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF1N1    fine1_x1   bit1_b     fine1_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF1N2    fine1_x2   bit2_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF1IN    fine1      fine1_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF1IP    fine1      fine1_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 2
XF2P0    fine2_b    bit0_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF2P1    fine2_b    bit1       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF2P2    fine2_b    bit2_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF2N0    fine2_b    bit0_b     fine2_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF2N1    fine2_x1   bit1       fine2_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF2N2    fine2_x2   bit2_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF2IN    fine2      fine2_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF2IP    fine2      fine2_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 3
XF3P0    fine3_b    bit0       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF3P1    fine3_b    bit1       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF3P2    fine3_b    bit2_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF3N0    fine3_b    bit0       fine3_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF3N1    fine3_x1   bit1       fine3_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF3N2    fine3_x2   bit2_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF3IN    fine3      fine3_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF3IP    fine3      fine3_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 4
XF4P0    fine4_b    bit0_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF4P1    fine4_b    bit1_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF4P2    fine4_b    bit2       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF4N0    fine4_b    bit0_b     fine4_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF4N1    fine4_x1   bit1_b     fine4_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF4N2    fine4_x2   bit2       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF4IN    fine4      fine4_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF4IP    fine4      fine4_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 5
XF5P0    fine5_b    bit0       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF5P1    fine5_b    bit1_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF5P2    fine5_b    bit2       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF5N0    fine5_b    bit0       fine5_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF5N1    fine5_x1   bit1_b     fine5_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF5N2    fine5_x2   bit2       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF5IN    fine5      fine5_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF5IP    fine5      fine5_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 6
XF6P0    fine6_b    bit0_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF6P1    fine6_b    bit1       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF6P2    fine6_b    bit2       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF6N0    fine6_b    bit0_b     fine6_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF6N1    fine6_x1   bit1       fine6_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF6N2    fine6_x2   bit2       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF6IN    fine6      fine6_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF6IP    fine6      fine6_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* fine 7
XF7P0    fine7_b    bit0       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF7P1    fine7_b    bit1       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF7P2    fine7_b    bit2       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XF7N0    fine7_b    bit0       fine7_x1   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF7N1    fine7_x1   bit1       fine7_x2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XF7N2    fine7_x2   bit2       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XF7IN    fine7      fine7_b    VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XF7IP    fine7      fine7_b    VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* ==============================================================================
* Coarse decoder, code5 to code3
* ==============================================================================

* coarse 0
XC0P0    coarse0_b  bit3_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u  $ minimum, the load is at most eight switch gates
XC0P1    coarse0_b  bit4_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC0P2    coarse0_b  bit5_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC0N0    coarse0_b  bit3_b     coarse0_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u  $ three in series
XC0N1    coarse0_x1 bit4_b     coarse0_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC0N2    coarse0_x2 bit5_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC0IN    coarse0    coarse0_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC0IP    coarse0    coarse0_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 1
XC1P0    coarse1_b  bit3       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC1P1    coarse1_b  bit4_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC1P2    coarse1_b  bit5_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC1N0    coarse1_b  bit3       coarse1_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC1N1    coarse1_x1 bit4_b     coarse1_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC1N2    coarse1_x2 bit5_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC1IN    coarse1    coarse1_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC1IP    coarse1    coarse1_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 2
XC2P0    coarse2_b  bit3_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC2P1    coarse2_b  bit4       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC2P2    coarse2_b  bit5_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC2N0    coarse2_b  bit3_b     coarse2_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC2N1    coarse2_x1 bit4       coarse2_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC2N2    coarse2_x2 bit5_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC2IN    coarse2    coarse2_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC2IP    coarse2    coarse2_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 3
XC3P0    coarse3_b  bit3       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC3P1    coarse3_b  bit4       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC3P2    coarse3_b  bit5_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC3N0    coarse3_b  bit3       coarse3_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC3N1    coarse3_x1 bit4       coarse3_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC3N2    coarse3_x2 bit5_b     VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC3IN    coarse3    coarse3_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC3IP    coarse3    coarse3_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 4
XC4P0    coarse4_b  bit3_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC4P1    coarse4_b  bit4_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC4P2    coarse4_b  bit5       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC4N0    coarse4_b  bit3_b     coarse4_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC4N1    coarse4_x1 bit4_b     coarse4_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC4N2    coarse4_x2 bit5       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC4IN    coarse4    coarse4_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC4IP    coarse4    coarse4_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 5
XC5P0    coarse5_b  bit3       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC5P1    coarse5_b  bit4_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC5P2    coarse5_b  bit5       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC5N0    coarse5_b  bit3       coarse5_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC5N1    coarse5_x1 bit4_b     coarse5_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC5N2    coarse5_x2 bit5       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC5IN    coarse5    coarse5_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC5IP    coarse5    coarse5_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 6
XC6P0    coarse6_b  bit3_b     VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC6P1    coarse6_b  bit4       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC6P2    coarse6_b  bit5       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC6N0    coarse6_b  bit3_b     coarse6_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC6N1    coarse6_x1 bit4       coarse6_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC6N2    coarse6_x2 bit5       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC6IN    coarse6    coarse6_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC6IP    coarse6    coarse6_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* coarse 7
XC7P0    coarse7_b  bit3       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC7P1    coarse7_b  bit4       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC7P2    coarse7_b  bit5       VDD        VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XC7N0    coarse7_b  bit3       coarse7_x1 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC7N1    coarse7_x1 bit4       coarse7_x2 VSS  sg13_lv_nmos  w=1u    l=0.13u
XC7N2    coarse7_x2 bit5       VSS        VSS  sg13_lv_nmos  w=1u    l=0.13u
XC7IN    coarse7    coarse7_b  VSS        VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XC7IP    coarse7    coarse7_b  VDD        VDD  sg13_lv_pmos  w=1u    l=0.13u

* ==============================================================================
* String
* ==============================================================================

* enable footer, open in the off state so the string floats to VDD
XMEN     s000       en         VSS        VSS  sg13_lv_nmos  w=10u   l=0.13u  $ 4 uA drops about 0.2 mV, the tap moves 0.1 mV

* units
* A width of 1u gives each unit a local sigma of about 0.9% (kit rppd model,
* smm_rsh 1.5 %um and smm_w 0.01 um^1.5). The tap then has a sigma of about
* 0.2 mV at 1.08 V.
XR000  s001 s000 VSS  rppd  w=1u  l=4.6u  b=0  $ 1250 Ohm at tt, 300 kOhm and 4 uA in all
XR001  s002 s001 VSS  rppd  w=1u  l=4.6u  b=0
XR002  s003 s002 VSS  rppd  w=1u  l=4.6u  b=0
XR003  s004 s003 VSS  rppd  w=1u  l=4.6u  b=0
XR004  s005 s004 VSS  rppd  w=1u  l=4.6u  b=0
XR005  s006 s005 VSS  rppd  w=1u  l=4.6u  b=0
XR006  s007 s006 VSS  rppd  w=1u  l=4.6u  b=0
XR007  s008 s007 VSS  rppd  w=1u  l=4.6u  b=0
XR008  s009 s008 VSS  rppd  w=1u  l=4.6u  b=0
XR009  s010 s009 VSS  rppd  w=1u  l=4.6u  b=0
XR010  s011 s010 VSS  rppd  w=1u  l=4.6u  b=0
XR011  s012 s011 VSS  rppd  w=1u  l=4.6u  b=0
XR012  s013 s012 VSS  rppd  w=1u  l=4.6u  b=0
XR013  s014 s013 VSS  rppd  w=1u  l=4.6u  b=0
XR014  s015 s014 VSS  rppd  w=1u  l=4.6u  b=0
XR015  s016 s015 VSS  rppd  w=1u  l=4.6u  b=0
XR016  s017 s016 VSS  rppd  w=1u  l=4.6u  b=0
XR017  s018 s017 VSS  rppd  w=1u  l=4.6u  b=0
XR018  s019 s018 VSS  rppd  w=1u  l=4.6u  b=0
XR019  s020 s019 VSS  rppd  w=1u  l=4.6u  b=0
XR020  s021 s020 VSS  rppd  w=1u  l=4.6u  b=0
XR021  s022 s021 VSS  rppd  w=1u  l=4.6u  b=0
XR022  s023 s022 VSS  rppd  w=1u  l=4.6u  b=0
XR023  s024 s023 VSS  rppd  w=1u  l=4.6u  b=0
XR024  s025 s024 VSS  rppd  w=1u  l=4.6u  b=0
XR025  s026 s025 VSS  rppd  w=1u  l=4.6u  b=0
XR026  s027 s026 VSS  rppd  w=1u  l=4.6u  b=0
XR027  s028 s027 VSS  rppd  w=1u  l=4.6u  b=0
XR028  s029 s028 VSS  rppd  w=1u  l=4.6u  b=0
XR029  s030 s029 VSS  rppd  w=1u  l=4.6u  b=0
XR030  s031 s030 VSS  rppd  w=1u  l=4.6u  b=0
XR031  s032 s031 VSS  rppd  w=1u  l=4.6u  b=0
XR032  s033 s032 VSS  rppd  w=1u  l=4.6u  b=0
XR033  s034 s033 VSS  rppd  w=1u  l=4.6u  b=0
XR034  s035 s034 VSS  rppd  w=1u  l=4.6u  b=0
XR035  s036 s035 VSS  rppd  w=1u  l=4.6u  b=0
XR036  s037 s036 VSS  rppd  w=1u  l=4.6u  b=0
XR037  s038 s037 VSS  rppd  w=1u  l=4.6u  b=0
XR038  s039 s038 VSS  rppd  w=1u  l=4.6u  b=0
XR039  s040 s039 VSS  rppd  w=1u  l=4.6u  b=0
XR040  s041 s040 VSS  rppd  w=1u  l=4.6u  b=0
XR041  s042 s041 VSS  rppd  w=1u  l=4.6u  b=0
XR042  s043 s042 VSS  rppd  w=1u  l=4.6u  b=0
XR043  s044 s043 VSS  rppd  w=1u  l=4.6u  b=0
XR044  s045 s044 VSS  rppd  w=1u  l=4.6u  b=0
XR045  s046 s045 VSS  rppd  w=1u  l=4.6u  b=0
XR046  s047 s046 VSS  rppd  w=1u  l=4.6u  b=0
XR047  s048 s047 VSS  rppd  w=1u  l=4.6u  b=0
XR048  s049 s048 VSS  rppd  w=1u  l=4.6u  b=0
XR049  s050 s049 VSS  rppd  w=1u  l=4.6u  b=0
XR050  s051 s050 VSS  rppd  w=1u  l=4.6u  b=0
XR051  s052 s051 VSS  rppd  w=1u  l=4.6u  b=0
XR052  s053 s052 VSS  rppd  w=1u  l=4.6u  b=0
XR053  s054 s053 VSS  rppd  w=1u  l=4.6u  b=0
XR054  s055 s054 VSS  rppd  w=1u  l=4.6u  b=0
XR055  s056 s055 VSS  rppd  w=1u  l=4.6u  b=0
XR056  s057 s056 VSS  rppd  w=1u  l=4.6u  b=0
XR057  s058 s057 VSS  rppd  w=1u  l=4.6u  b=0
XR058  s059 s058 VSS  rppd  w=1u  l=4.6u  b=0
XR059  s060 s059 VSS  rppd  w=1u  l=4.6u  b=0
XR060  s061 s060 VSS  rppd  w=1u  l=4.6u  b=0
XR061  s062 s061 VSS  rppd  w=1u  l=4.6u  b=0
XR062  s063 s062 VSS  rppd  w=1u  l=4.6u  b=0
XR063  s064 s063 VSS  rppd  w=1u  l=4.6u  b=0
XR064  s065 s064 VSS  rppd  w=1u  l=4.6u  b=0
XR065  s066 s065 VSS  rppd  w=1u  l=4.6u  b=0
XR066  s067 s066 VSS  rppd  w=1u  l=4.6u  b=0
XR067  s068 s067 VSS  rppd  w=1u  l=4.6u  b=0
XR068  s069 s068 VSS  rppd  w=1u  l=4.6u  b=0
XR069  s070 s069 VSS  rppd  w=1u  l=4.6u  b=0
XR070  s071 s070 VSS  rppd  w=1u  l=4.6u  b=0
XR071  s072 s071 VSS  rppd  w=1u  l=4.6u  b=0
XR072  s073 s072 VSS  rppd  w=1u  l=4.6u  b=0
XR073  s074 s073 VSS  rppd  w=1u  l=4.6u  b=0
XR074  s075 s074 VSS  rppd  w=1u  l=4.6u  b=0
XR075  s076 s075 VSS  rppd  w=1u  l=4.6u  b=0
XR076  s077 s076 VSS  rppd  w=1u  l=4.6u  b=0
XR077  s078 s077 VSS  rppd  w=1u  l=4.6u  b=0
XR078  s079 s078 VSS  rppd  w=1u  l=4.6u  b=0
XR079  s080 s079 VSS  rppd  w=1u  l=4.6u  b=0
XR080  s081 s080 VSS  rppd  w=1u  l=4.6u  b=0
XR081  s082 s081 VSS  rppd  w=1u  l=4.6u  b=0
XR082  s083 s082 VSS  rppd  w=1u  l=4.6u  b=0
XR083  s084 s083 VSS  rppd  w=1u  l=4.6u  b=0
XR084  s085 s084 VSS  rppd  w=1u  l=4.6u  b=0
XR085  s086 s085 VSS  rppd  w=1u  l=4.6u  b=0
XR086  s087 s086 VSS  rppd  w=1u  l=4.6u  b=0
XR087  s088 s087 VSS  rppd  w=1u  l=4.6u  b=0
XR088  s089 s088 VSS  rppd  w=1u  l=4.6u  b=0
XR089  s090 s089 VSS  rppd  w=1u  l=4.6u  b=0
XR090  s091 s090 VSS  rppd  w=1u  l=4.6u  b=0
XR091  s092 s091 VSS  rppd  w=1u  l=4.6u  b=0
XR092  s093 s092 VSS  rppd  w=1u  l=4.6u  b=0
XR093  s094 s093 VSS  rppd  w=1u  l=4.6u  b=0
XR094  s095 s094 VSS  rppd  w=1u  l=4.6u  b=0
XR095  s096 s095 VSS  rppd  w=1u  l=4.6u  b=0
XR096  s097 s096 VSS  rppd  w=1u  l=4.6u  b=0
XR097  s098 s097 VSS  rppd  w=1u  l=4.6u  b=0
XR098  s099 s098 VSS  rppd  w=1u  l=4.6u  b=0
XR099  s100 s099 VSS  rppd  w=1u  l=4.6u  b=0
XR100  s101 s100 VSS  rppd  w=1u  l=4.6u  b=0
XR101  s102 s101 VSS  rppd  w=1u  l=4.6u  b=0
XR102  s103 s102 VSS  rppd  w=1u  l=4.6u  b=0
XR103  s104 s103 VSS  rppd  w=1u  l=4.6u  b=0
XR104  s105 s104 VSS  rppd  w=1u  l=4.6u  b=0
XR105  s106 s105 VSS  rppd  w=1u  l=4.6u  b=0
XR106  s107 s106 VSS  rppd  w=1u  l=4.6u  b=0
XR107  s108 s107 VSS  rppd  w=1u  l=4.6u  b=0
XR108  s109 s108 VSS  rppd  w=1u  l=4.6u  b=0
XR109  s110 s109 VSS  rppd  w=1u  l=4.6u  b=0
XR110  s111 s110 VSS  rppd  w=1u  l=4.6u  b=0
XR111  s112 s111 VSS  rppd  w=1u  l=4.6u  b=0
XR112  s113 s112 VSS  rppd  w=1u  l=4.6u  b=0
XR113  s114 s113 VSS  rppd  w=1u  l=4.6u  b=0
XR114  s115 s114 VSS  rppd  w=1u  l=4.6u  b=0
XR115  s116 s115 VSS  rppd  w=1u  l=4.6u  b=0
XR116  s117 s116 VSS  rppd  w=1u  l=4.6u  b=0
XR117  s118 s117 VSS  rppd  w=1u  l=4.6u  b=0
XR118  s119 s118 VSS  rppd  w=1u  l=4.6u  b=0
XR119  s120 s119 VSS  rppd  w=1u  l=4.6u  b=0
XR120  s121 s120 VSS  rppd  w=1u  l=4.6u  b=0
XR121  s122 s121 VSS  rppd  w=1u  l=4.6u  b=0
XR122  s123 s122 VSS  rppd  w=1u  l=4.6u  b=0
XR123  s124 s123 VSS  rppd  w=1u  l=4.6u  b=0
XR124  s125 s124 VSS  rppd  w=1u  l=4.6u  b=0
XR125  s126 s125 VSS  rppd  w=1u  l=4.6u  b=0
XR126  s127 s126 VSS  rppd  w=1u  l=4.6u  b=0
XR127  s128 s127 VSS  rppd  w=1u  l=4.6u  b=0
XR128  s129 s128 VSS  rppd  w=1u  l=4.6u  b=0
XR129  s130 s129 VSS  rppd  w=1u  l=4.6u  b=0
XR130  s131 s130 VSS  rppd  w=1u  l=4.6u  b=0
XR131  s132 s131 VSS  rppd  w=1u  l=4.6u  b=0
XR132  s133 s132 VSS  rppd  w=1u  l=4.6u  b=0
XR133  s134 s133 VSS  rppd  w=1u  l=4.6u  b=0
XR134  s135 s134 VSS  rppd  w=1u  l=4.6u  b=0
XR135  s136 s135 VSS  rppd  w=1u  l=4.6u  b=0
XR136  s137 s136 VSS  rppd  w=1u  l=4.6u  b=0
XR137  s138 s137 VSS  rppd  w=1u  l=4.6u  b=0
XR138  s139 s138 VSS  rppd  w=1u  l=4.6u  b=0
XR139  s140 s139 VSS  rppd  w=1u  l=4.6u  b=0
XR140  s141 s140 VSS  rppd  w=1u  l=4.6u  b=0
XR141  s142 s141 VSS  rppd  w=1u  l=4.6u  b=0
XR142  s143 s142 VSS  rppd  w=1u  l=4.6u  b=0
XR143  s144 s143 VSS  rppd  w=1u  l=4.6u  b=0
XR144  s145 s144 VSS  rppd  w=1u  l=4.6u  b=0
XR145  s146 s145 VSS  rppd  w=1u  l=4.6u  b=0
XR146  s147 s146 VSS  rppd  w=1u  l=4.6u  b=0
XR147  s148 s147 VSS  rppd  w=1u  l=4.6u  b=0
XR148  s149 s148 VSS  rppd  w=1u  l=4.6u  b=0
XR149  s150 s149 VSS  rppd  w=1u  l=4.6u  b=0

* The comparator reference tap sits half a unit above node 150 (5/8 VDD), so
* the residue that the search leaves is centred on 5/8 VDD. Two pairs of units
* in parallel keep the unit geometry and the string total.
XR150A tap  s150 VSS  rppd  w=1u  l=4.6u  b=0
XR150B tap  s150 VSS  rppd  w=1u  l=4.6u  b=0
XR150C s151 tap  VSS  rppd  w=1u  l=4.6u  b=0
XR150D s151 tap  VSS  rppd  w=1u  l=4.6u  b=0

XR151  s152 s151 VSS  rppd  w=1u  l=4.6u  b=0
XR152  s153 s152 VSS  rppd  w=1u  l=4.6u  b=0
XR153  s154 s153 VSS  rppd  w=1u  l=4.6u  b=0
XR154  s155 s154 VSS  rppd  w=1u  l=4.6u  b=0
XR155  s156 s155 VSS  rppd  w=1u  l=4.6u  b=0
XR156  s157 s156 VSS  rppd  w=1u  l=4.6u  b=0
XR157  s158 s157 VSS  rppd  w=1u  l=4.6u  b=0
XR158  s159 s158 VSS  rppd  w=1u  l=4.6u  b=0
XR159  s160 s159 VSS  rppd  w=1u  l=4.6u  b=0
XR160  s161 s160 VSS  rppd  w=1u  l=4.6u  b=0
XR161  s162 s161 VSS  rppd  w=1u  l=4.6u  b=0
XR162  s163 s162 VSS  rppd  w=1u  l=4.6u  b=0
XR163  s164 s163 VSS  rppd  w=1u  l=4.6u  b=0
XR164  s165 s164 VSS  rppd  w=1u  l=4.6u  b=0
XR165  s166 s165 VSS  rppd  w=1u  l=4.6u  b=0
XR166  s167 s166 VSS  rppd  w=1u  l=4.6u  b=0
XR167  s168 s167 VSS  rppd  w=1u  l=4.6u  b=0
XR168  s169 s168 VSS  rppd  w=1u  l=4.6u  b=0
XR169  s170 s169 VSS  rppd  w=1u  l=4.6u  b=0
XR170  s171 s170 VSS  rppd  w=1u  l=4.6u  b=0
XR171  s172 s171 VSS  rppd  w=1u  l=4.6u  b=0
XR172  s173 s172 VSS  rppd  w=1u  l=4.6u  b=0
XR173  s174 s173 VSS  rppd  w=1u  l=4.6u  b=0
XR174  s175 s174 VSS  rppd  w=1u  l=4.6u  b=0
XR175  s176 s175 VSS  rppd  w=1u  l=4.6u  b=0
XR176  s177 s176 VSS  rppd  w=1u  l=4.6u  b=0
XR177  s178 s177 VSS  rppd  w=1u  l=4.6u  b=0
XR178  s179 s178 VSS  rppd  w=1u  l=4.6u  b=0
XR179  s180 s179 VSS  rppd  w=1u  l=4.6u  b=0
XR180  s181 s180 VSS  rppd  w=1u  l=4.6u  b=0
XR181  s182 s181 VSS  rppd  w=1u  l=4.6u  b=0
XR182  s183 s182 VSS  rppd  w=1u  l=4.6u  b=0
XR183  s184 s183 VSS  rppd  w=1u  l=4.6u  b=0
XR184  s185 s184 VSS  rppd  w=1u  l=4.6u  b=0
XR185  s186 s185 VSS  rppd  w=1u  l=4.6u  b=0
XR186  s187 s186 VSS  rppd  w=1u  l=4.6u  b=0
XR187  s188 s187 VSS  rppd  w=1u  l=4.6u  b=0
XR188  s189 s188 VSS  rppd  w=1u  l=4.6u  b=0
XR189  s190 s189 VSS  rppd  w=1u  l=4.6u  b=0
XR190  s191 s190 VSS  rppd  w=1u  l=4.6u  b=0
XR191  s192 s191 VSS  rppd  w=1u  l=4.6u  b=0
XR192  s193 s192 VSS  rppd  w=1u  l=4.6u  b=0
XR193  s194 s193 VSS  rppd  w=1u  l=4.6u  b=0
XR194  s195 s194 VSS  rppd  w=1u  l=4.6u  b=0
XR195  s196 s195 VSS  rppd  w=1u  l=4.6u  b=0
XR196  s197 s196 VSS  rppd  w=1u  l=4.6u  b=0
XR197  s198 s197 VSS  rppd  w=1u  l=4.6u  b=0
XR198  s199 s198 VSS  rppd  w=1u  l=4.6u  b=0
XR199  s200 s199 VSS  rppd  w=1u  l=4.6u  b=0
XR200  s201 s200 VSS  rppd  w=1u  l=4.6u  b=0
XR201  s202 s201 VSS  rppd  w=1u  l=4.6u  b=0
XR202  s203 s202 VSS  rppd  w=1u  l=4.6u  b=0
XR203  s204 s203 VSS  rppd  w=1u  l=4.6u  b=0
XR204  s205 s204 VSS  rppd  w=1u  l=4.6u  b=0
XR205  s206 s205 VSS  rppd  w=1u  l=4.6u  b=0
XR206  s207 s206 VSS  rppd  w=1u  l=4.6u  b=0
XR207  s208 s207 VSS  rppd  w=1u  l=4.6u  b=0
XR208  s209 s208 VSS  rppd  w=1u  l=4.6u  b=0
XR209  s210 s209 VSS  rppd  w=1u  l=4.6u  b=0
XR210  s211 s210 VSS  rppd  w=1u  l=4.6u  b=0
XR211  s212 s211 VSS  rppd  w=1u  l=4.6u  b=0
XR212  s213 s212 VSS  rppd  w=1u  l=4.6u  b=0
XR213  s214 s213 VSS  rppd  w=1u  l=4.6u  b=0
XR214  s215 s214 VSS  rppd  w=1u  l=4.6u  b=0
XR215  s216 s215 VSS  rppd  w=1u  l=4.6u  b=0
XR216  s217 s216 VSS  rppd  w=1u  l=4.6u  b=0
XR217  s218 s217 VSS  rppd  w=1u  l=4.6u  b=0
XR218  s219 s218 VSS  rppd  w=1u  l=4.6u  b=0
XR219  s220 s219 VSS  rppd  w=1u  l=4.6u  b=0
XR220  s221 s220 VSS  rppd  w=1u  l=4.6u  b=0
XR221  s222 s221 VSS  rppd  w=1u  l=4.6u  b=0
XR222  s223 s222 VSS  rppd  w=1u  l=4.6u  b=0
XR223  s224 s223 VSS  rppd  w=1u  l=4.6u  b=0
XR224  s225 s224 VSS  rppd  w=1u  l=4.6u  b=0
XR225  s226 s225 VSS  rppd  w=1u  l=4.6u  b=0
XR226  s227 s226 VSS  rppd  w=1u  l=4.6u  b=0
XR227  s228 s227 VSS  rppd  w=1u  l=4.6u  b=0
XR228  s229 s228 VSS  rppd  w=1u  l=4.6u  b=0
XR229  s230 s229 VSS  rppd  w=1u  l=4.6u  b=0
XR230  s231 s230 VSS  rppd  w=1u  l=4.6u  b=0
XR231  s232 s231 VSS  rppd  w=1u  l=4.6u  b=0
XR232  s233 s232 VSS  rppd  w=1u  l=4.6u  b=0
XR233  s234 s233 VSS  rppd  w=1u  l=4.6u  b=0
XR234  s235 s234 VSS  rppd  w=1u  l=4.6u  b=0
XR235  s236 s235 VSS  rppd  w=1u  l=4.6u  b=0
XR236  s237 s236 VSS  rppd  w=1u  l=4.6u  b=0
XR237  s238 s237 VSS  rppd  w=1u  l=4.6u  b=0
XR238  s239 s238 VSS  rppd  w=1u  l=4.6u  b=0
XR239  VDD  s239 VSS  rppd  w=1u  l=4.6u  b=0

* ==============================================================================
* Switch tree
* ==============================================================================
* Two transmission gates are in series at any code, a fine one in each group
* of eight and a group select. Their NMOS has L 0.5u because the long device's
* lower VT keeps the gate conducting near 0.53 V at slow_cold, where a short
* NMOS and a PMOS are both nearly off. The path stays under 22 kOhm there.

* group 0
XS00N    s118       fine0      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u   $ 14.6 kOhm worst over 0.53 to 0.81 V at slow_cold
XS00P    s118       fine0_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS01N    s119       fine1      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS01P    s119       fine1_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS02N    s120       fine2      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS02P    s120       fine2_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS03N    s121       fine3      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS03P    s121       fine3_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS04N    s122       fine4      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS04P    s122       fine4_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS05N    s123       fine5      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS05P    s123       fine5_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS06N    s124       fine6      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS06P    s124       fine6_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS07N    s125       fine7      group0     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS07P    s125       fine7_b    group0     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 1
XS10N    s126       fine0      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS10P    s126       fine0_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS11N    s127       fine1      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS11P    s127       fine1_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS12N    s128       fine2      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS12P    s128       fine2_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS13N    s129       fine3      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS13P    s129       fine3_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS14N    s130       fine4      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS14P    s130       fine4_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS15N    s131       fine5      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS15P    s131       fine5_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS16N    s132       fine6      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS16P    s132       fine6_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS17N    s133       fine7      group1     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS17P    s133       fine7_b    group1     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 2
XS20N    s134       fine0      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS20P    s134       fine0_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS21N    s135       fine1      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS21P    s135       fine1_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS22N    s136       fine2      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS22P    s136       fine2_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS23N    s137       fine3      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS23P    s137       fine3_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS24N    s138       fine4      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS24P    s138       fine4_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS25N    s139       fine5      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS25P    s139       fine5_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS26N    s140       fine6      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS26P    s140       fine6_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS27N    s141       fine7      group2     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS27P    s141       fine7_b    group2     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 3
XS30N    s142       fine0      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS30P    s142       fine0_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS31N    s143       fine1      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS31P    s143       fine1_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS32N    s144       fine2      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS32P    s144       fine2_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS33N    s145       fine3      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS33P    s145       fine3_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS34N    s146       fine4      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS34P    s146       fine4_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS35N    s147       fine5      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS35P    s147       fine5_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS36N    s148       fine6      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS36P    s148       fine6_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS37N    s149       fine7      group3     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS37P    s149       fine7_b    group3     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 4
XS40N    s150       fine0      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS40P    s150       fine0_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS41N    s151       fine1      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS41P    s151       fine1_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS42N    s152       fine2      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS42P    s152       fine2_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS43N    s153       fine3      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS43P    s153       fine3_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS44N    s154       fine4      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS44P    s154       fine4_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS45N    s155       fine5      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS45P    s155       fine5_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS46N    s156       fine6      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS46P    s156       fine6_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS47N    s157       fine7      group4     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS47P    s157       fine7_b    group4     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 5
XS50N    s158       fine0      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS50P    s158       fine0_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS51N    s159       fine1      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS51P    s159       fine1_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS52N    s160       fine2      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS52P    s160       fine2_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS53N    s161       fine3      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS53P    s161       fine3_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS54N    s162       fine4      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS54P    s162       fine4_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS55N    s163       fine5      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS55P    s163       fine5_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS56N    s164       fine6      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS56P    s164       fine6_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS57N    s165       fine7      group5     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS57P    s165       fine7_b    group5     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 6
XS60N    s166       fine0      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS60P    s166       fine0_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS61N    s167       fine1      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS61P    s167       fine1_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS62N    s168       fine2      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS62P    s168       fine2_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS63N    s169       fine3      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS63P    s169       fine3_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS64N    s170       fine4      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS64P    s170       fine4_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS65N    s171       fine5      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS65P    s171       fine5_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS66N    s172       fine6      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS66P    s172       fine6_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS67N    s173       fine7      group6     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS67P    s173       fine7_b    group6     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group 7
XS70N    s174       fine0      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS70P    s174       fine0_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS71N    s175       fine1      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS71P    s175       fine1_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS72N    s176       fine2      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS72P    s176       fine2_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS73N    s177       fine3      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS73P    s177       fine3_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS74N    s178       fine4      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS74P    s178       fine4_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS75N    s179       fine5      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS75P    s179       fine5_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS76N    s180       fine6      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS76P    s180       fine6_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u
XS77N    s181       fine7      group7     VSS  sg13_lv_nmos  w=1.5u  l=0.5u
XS77P    s181       fine7_b    group7     VDD  sg13_lv_pmos  w=2u    l=0.13u

* group select
XG0N     group0     coarse0    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u   $ 4.2 kOhm worst at slow_cold, only eight of them
XG0P     group0     coarse0_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG1N     group1     coarse1    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG1P     group1     coarse1_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG2N     group2     coarse2    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG2P     group2     coarse2_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG3N     group3     coarse3    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG3P     group3     coarse3_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG4N     group4     coarse4    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG4P     group4     coarse4_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG5N     group5     coarse5    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG5P     group5     coarse5_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG6N     group6     coarse6    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG6P     group6     coarse6_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u
XG7N     group7     coarse7    vp         VSS  sg13_lv_nmos  w=4u    l=0.5u
XG7P     group7     coarse7_b  vp         VDD  sg13_lv_pmos  w=6u    l=0.13u

* ==============================================================================
* Decoupling
* ==============================================================================
XCVP   vp   VSS  cap_cmim  w=25u  l=25u   $ 0.94 pF, about 1.1 pF on vp with the tree and OTA gate
XCTAP  tap  VSS  cap_cmim  w=18.24u  l=18.24u  $ 0.5 pF, with the comparator's own 0.5 pF behind 50 kOhm keeps the tap time constant under 250 ns

.ends dac
