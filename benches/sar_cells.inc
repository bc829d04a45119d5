* ------------------------------------------------------------------------------
* sar_cells.inc : SAR logic as synthesised kit cells
* ------------------------------------------------------------------------------
* The netlist is built by make logic from the RTL, mapped to the kit's typical
* cell library. Its supply is the channel's own, so idd includes the logic.

.include build/logic/laksense_sar.spice

XSAR  clk_i en_i sel0_i sel1_i cmp
+     code0 code1 code2 code3 code4 code5 rst_req drv_req sel0_req sel1_req strobe done_req
+     VDD 0  laksense_sar
