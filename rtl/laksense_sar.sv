// ------------------------------------------------------------------------------
// laksense_sar.sv : calibration search and read sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module laksense_sar (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] sel,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       rst_req,
    output logic       drv_req,
    output logic [1:0] sel_req,
    output logic       strobe,
    output logic       done
);

    // ==========================================================================
    // Enable synchroniser
    // ==========================================================================

    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // ==========================================================================
    // Search state, falling edge
    // ==========================================================================

    // step 0 waits for the first release, steps 1 to 6 are trials, 7 is done
    logic [2:0] step;
    logic [5:0] bits;
    logic       strobe_en;
    logic       hold;
    logic [1:0] sel_taken;

    always_ff @(negedge clk or negedge en_sync) begin
        if (!en_sync) begin
            step      <= 3'd0;
            bits      <= 6'b000000;
            strobe_en <= 1'b0;
            done      <= 1'b0;
            sel_taken <= 2'b00;
        end else begin
            sel_taken <= sel;
            if (!hold && step != 3'd7) begin
                step      <= step + 3'd1;
                strobe_en <= (step <= 3'd5);
                done      <= (step == 3'd6);
                if (step != 3'd0)
                    bits[3'd6 - step] <= ~cmp;
            end
        end
    end

    // ==========================================================================
    // Read sequence, rising edge
    // ==========================================================================

    // Flags that gate the clock low phase change only while clk is high, and
    // the strobe enable only while clk is low, so no request glitches.
    logic       plate;
    logic       sel_change;
    logic [2:0] judged;

    assign sel_change = done && (sel_taken != sel_req);

    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            hold    <= 1'b1;
            plate   <= 1'b0;
            sel_req <= 2'b00;
            judged  <= 3'd0;
        end else begin
            judged <= step;
            hold  <= sel_change;
            plate <= done && !sel_change;
            if (done)
                sel_req <= sel_taken;
        end
    end

    // ==========================================================================
    // Trial code and requests
    // ==========================================================================

    // From the strobe on, the code holds the latched decision and the next trial
    // bit. It is selected by the step taken at the rise, not by clk, so the code
    // does not fall back to the old trial while the falling-edge registers update.
    logic [5:0] trial_bit, next_bit, decided;

    always_comb begin
        trial_bit = 6'b000000;
        next_bit  = 6'b000000;
        if (step >= 3'd1 && step <= 3'd6)
            trial_bit[3'd6 - step] = 1'b1;
        if (step >= 3'd1 && step <= 3'd5)
            next_bit[3'd5 - step] = 1'b1;
        decided = bits;
        if (strobe_en && judged == step)
            decided = (bits & ~trial_bit) | (~cmp ? trial_bit : 6'b000000) | next_bit;
        else if (step >= 3'd1 && step <= 3'd6)
            decided = bits | trial_bit;
        if (step == 3'd0)
            code = 6'b100000;
        else
            code = decided;
    end

    assign strobe  = clk && strobe_en;
    assign rst_req = clk || hold || !en_sync;
    assign drv_req = !clk && plate;

endmodule
