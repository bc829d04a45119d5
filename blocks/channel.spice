* ------------------------------------------------------------------------------
* channel.spice : laksense channel top level with wire loads
* ------------------------------------------------------------------------------
* The SAR logic runs outside these subcircuits. The ports from clk_i onwards
* are its interface: the buffered pins and the comparator output that it reads,
* and the requests that it drives into the blocks' own input gates.

* ==============================================================================
* Top level
* ==============================================================================
.subckt channel sns0 sns1 sns2 sns3 drvpad out clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS
XCORE sns0 sns1 sns2 sns3 drvpad out vp vp clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS  channel_core
.ends channel

* ==============================================================================
* Core
* ==============================================================================
* inp is the charge amplifier's non-inverting input. The top level joins it
* to vp, and only a testbench places an offset fixture between the two.
.subckt channel_core sns0 sns1 sns2 sns3 drvpad out vp inp clk en sel0 sel1 done
+ clk_i en_i sel0_i sel1_i cmp
+ code5 code4 code3 code2 code1 code0 rst_req drv_req sel0_req sel1_req strobe done_req
+ VDD VSS

* ==============================================================================
* Pads
* ==============================================================================
XESD0   sns0    VDD  VSS  esd_pad
XESD1   sns1    VDD  VSS  esd_pad
XESD2   sns2    VDD  VSS  esd_pad
XESD3   sns3    VDD  VSS  esd_pad
XESDD   drvpad  VDD  VSS  esd_pad

* bond pad and its wire to the core, estimated
CPAD0   sns0    VSS  150f
CPAD1   sns1    VSS  150f
CPAD2   sns2    VSS  150f
CPAD3   sns3    VSS  150f
CPADD   drvpad  VSS  150f

* ==============================================================================
* Logic pins
* ==============================================================================
XBCLK   clk       clk_i   VDD  VSS  dbuf
XBEN    en        en_i    VDD  VSS  dbuf
XBSEL0  sel0      sel0_i  VDD  VSS  dbuf
XBSEL1  sel1      sel1_i  VDD  VSS  dbuf
XBDONE  done_req  done    VDD  VSS  dbuf

* ==============================================================================
* Signal path
* ==============================================================================
XMUX    sns0 sns1 sns2 sns3 sum vp sel0m sel1m en_i VDD VSS  mux4
XAMP    inp sum out rst rstb ibn en_i VDD VSS                 chargeamp
XBIAS   en_i ibn VDD VSS                                      bias
XDAC    code5 code4 code3 code2 code1 code0 en_i vp tap VDD VSS  dac
XCMP    out tap strobe cmp VDD VSS                            comparator
XDRV    drv drvpad VDD VSS                                    drive
XPHASE  rst_req drv_req sel0_req sel1_req rst rstb drv sel0m sel1m VDD VSS  phase

* ==============================================================================
* Wire loads, estimated
* ==============================================================================
* sum and vp are short runs beside the amplifier; drive and select lines run
* the width of the channel.
CWSUM   sum     VSS  30f
CWVP    vp      VSS  20f
CWTAP   tap     VSS  30f
CWOUT   out     VSS  60f
CWIBN   ibn     VSS  20f
CWRST   rst     VSS  20f
CWRSTB  rstb    VSS  20f
CWDRV   drv     VSS  30f
CWSEL0  sel0m   VSS  40f
CWSEL1  sel1m   VSS  40f
CWSTB   strobe  VSS  20f
CWCMP   cmp     VSS  10f
CWEN    en_i    VSS  60f

.ends channel_core
