// ------------------------------------------------------------------------------
// requests.v : SAR ports with the three request gates only
// ------------------------------------------------------------------------------
// Kit cells wired as the synthesised SAR merges CLK into strobe, rst_req and
// drv_req. The other outputs are plain buffers so that every port exists.

module laksense_sar (clk, en, sel, cmp, code, rst_req, drv_req, sel_req, strobe, done);
  input        clk;
  input        en;
  input  [1:0] sel;  // unused here
  input        cmp;
  output [5:0] code;
  output       rst_req;
  output       drv_req;
  output [1:0] sel_req;
  output       strobe;
  output       done;

  wire clk_n, en_meta, en_sync, strobe_en, hold, hold_n, plate, gated;

  // clocks and synchroniser
  sg13g2_inv_1    clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 en_meta_reg    (.CLK(clk), .D(en), .RESET_B(en), .Q(en_meta));
  sg13g2_dfrbpq_1 en_sync_reg    (.CLK(clk), .D(en_meta), .RESET_B(en), .Q(en_sync));

  // request registers
  sg13g2_dfrbpq_1 strobe_en_reg  (.CLK(clk_n), .D(en_meta), .RESET_B(en_sync), .Q(strobe_en));
  sg13g2_dfrbpq_1 hold_reg       (.CLK(clk), .D(strobe_en), .RESET_B(en_sync), .Q(hold));
  sg13g2_dfrbpq_1 plate_reg      (.CLK(clk), .D(strobe_en), .RESET_B(en_sync), .Q(plate));
  sg13g2_inv_1    hold_inverter  (.A(hold), .Y(hold_n));

  // request gates
  sg13g2_and2_1   strobe_gate    (.A(strobe_en), .B(clk), .X(gated));
  sg13g2_buf_2    strobe_buffer  (.A(gated), .X(strobe));
  sg13g2_nand3_1  reset_gate     (.A(clk_n), .B(en_sync), .C(hold_n), .Y(rst_req));
  sg13g2_nor2b_1  drive_gate     (.A(clk), .B_N(plate), .Y(drv_req));

  // other outputs
  sg13g2_buf_1    code_buffer0   (.A(cmp), .X(code[0]));
  sg13g2_buf_1    code_buffer1   (.A(cmp), .X(code[1]));
  sg13g2_buf_1    code_buffer2   (.A(cmp), .X(code[2]));
  sg13g2_buf_1    code_buffer3   (.A(cmp), .X(code[3]));
  sg13g2_buf_1    code_buffer4   (.A(cmp), .X(code[4]));
  sg13g2_buf_1    code_buffer5   (.A(cmp), .X(code[5]));
  sg13g2_buf_1    select_buffer0 (.A(hold), .X(sel_req[0]));
  sg13g2_buf_1    select_buffer1 (.A(plate), .X(sel_req[1]));
  sg13g2_buf_1    done_buffer    (.A(strobe_en), .X(done));
endmodule
