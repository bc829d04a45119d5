* ------------------------------------------------------------------------------
* drive.spice : common-plate driver with resistor-shaped edge
* ------------------------------------------------------------------------------
.subckt drive in pad VDD VSS

* ==============================================================================
* Inverter chain
* ==============================================================================
XN1     inb       in        VSS       VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ 12 fF on in, fan-out 5 to the last stage
XP1     inb       in        VDD       VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1
XN2     outd      inb       VSS       VSS  sg13_lv_nmos  w=10u   l=0.13u  ng=4   $ about 0.1 kOhm, under 5% of the path
XP2     outd      inb       VDD       VDD  sg13_lv_pmos  w=24u   l=0.13u  ng=8   $ matches the pull-down, so both edges agree

* ==============================================================================
* Edge resistor
* ==============================================================================
* The edge is set by this resistor into the plate load (2.2 RC from 10% to 90%),
* so its spread follows the rppd sheet (234 to 286 Ohm/sq) and not the MOS drive.
XR1     outd      pad       VSS       rppd               w=2u    l=21u    b=0    $ 2.7 kOhm at 260 Ohm/sq, 59 ns into 9.5 pF at tt
.ends drive
