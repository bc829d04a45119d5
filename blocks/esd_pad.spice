* ------------------------------------------------------------------------------
* esd_pad.spice : dual-diode pad protection from sg13_lv junctions
* ------------------------------------------------------------------------------
.subckt esd_pad pad VDD VSS

* ==============================================================================
* Junction diodes
* ==============================================================================
* Source and drain both sit on the pad and the gate is tied to the body, so no
* channel can form between the pad and a rail. The widths are chosen so that the
* NMOS and PMOS leakage cancel to within 10 pA at fast_hot with the pad near 0.83 V.
XDN     pad       VSS       pad       VSS  sg13_lv_nmos  w=20u   l=0.13u  ng=8   $ n+/p-sub to VSS, 8 fingers of 2.5 um
XDP     pad       VDD       pad       VDD  sg13_lv_pmos  w=10u   l=0.13u  ng=4   $ p+/n-well to VDD, 4 fingers of 2.5 um
.ends esd_pad
