* ------------------------------------------------------------------------------
* dbuf.spice : two-inverter buffer for logic pins and nets
* ------------------------------------------------------------------------------
.subckt dbuf a y VDD VSS

* ==============================================================================
* Input stage
* ==============================================================================
XMN1  ab  a   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u   $ minimum-area input, about 2 fF on the pin
XMP1  ab  a   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u   $ twice the NMOS width for a mid-rail trip point

* ==============================================================================
* Output stage
* ==============================================================================
XMN2  y   ab  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u   $ drives about 50 fF of gates and wire in under 100 ps
XMP2  y   ab  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u   $ same, rising edge

.ends dbuf
