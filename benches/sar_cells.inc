* ------------------------------------------------------------------------------
* sar_cells.inc : SAR logic as synthesised kit cells
* ------------------------------------------------------------------------------
* The netlist is built by make logic from the RTL, mapped to the kit's typical
* cell library. Its supply is the channel's own, so idd includes the logic.

.include build/logic/laksense_sar.spice

* logic supply ammeter
* The ammeter sits in the ground return. Between VDD and the supply pin it
* stalled KLU until the run stopped, and over whole clock periods both pins
* carry the same average current.
VLOGIC  vss_logic  0  0

XSAR  clk_i en_i sel0_i sel1_i cmp
+     code0 code1 code2 code3 code4 code5 rst_req drv_req sel0_req sel1_req strobe done_req
+     VDD vss_logic  laksense_sar
