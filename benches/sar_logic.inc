* ------------------------------------------------------------------------------
* sar_logic.inc : SAR logic in Icarus through d_cosim, with bridges
* ------------------------------------------------------------------------------
* The bridges read the channel's buffered pins and comparator output, and drive
* the blocks' own input inverters with 100 ps edges. An output that is still
* unknown in the operating point is driven low.

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/laksense_sar.vvp"]
.model logic_in  adc_bridge in_low=0.45 in_high=0.55 rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

ALIN  [clk_i en_i sel1_i sel0_i cmp] [d_clk d_en d_sel1 d_sel0 d_cmp] logic_in
ASAR  [d_clk d_en d_sel1 d_sel0 d_cmp]
+     [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rst d_drv d_sel1r d_sel0r d_strobe d_done]
+     sar_logic
ALOUT [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rst d_drv d_sel1r d_sel0r d_strobe d_done]
+     [code5 code4 code3 code2 code1 code0 rst_req drv_req sel1_req sel0_req strobe done_req]
+     logic_out
