// ------------------------------------------------------------------------------
// laksense_sar_reset.sv : SAR reset test for unknown outputs
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module laksense_sar_reset;

    localparam real HALF     = 500.0;   // ns, 1 MHz clock
    localparam real DECISION = 15.0;    // ns, comparator latch after the strobe
    localparam real SAMPLE   = 5.0;     // ns between samples

    // ==========================================================================
    // Device under test
    // ==========================================================================

    logic       clk, en, cmp;
    logic [1:0] sel;
    wire  [5:0] code;
    wire        rst_req, drv_req, strobe, done;
    wire  [1:0] sel_req;

    laksense_sar dut (
        .clk     (clk),
        .en      (en),
        .sel     (sel),
        .cmp     (cmp),
        .code    (code),
        .rst_req (rst_req),
        .drv_req (drv_req),
        .sel_req (sel_req),
        .strobe  (strobe),
        .done    (done)
    );

    wire [11:0] outputs = {code, rst_req, drv_req, sel_req, strobe, done};

    // ==========================================================================
    // Samples
    // ==========================================================================

    int samples         = 0;
    int unknown_outputs = 0;
    bit watching        = 1'b0;

    task automatic sample(input string where);
        int unknown = 0;
        samples++;
        for (int index = 0; index < 12; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        if (unknown > 0 && unknown_outputs < 40)
            $display("UNKNOWN %12.3f ns  %s  outputs %b", $realtime, where, outputs);
        unknown_outputs += unknown;
    endtask

    always begin
        #(SAMPLE);
        if (watching)
            sample("grid");
    end

    always @(outputs)
        if (watching)
            sample("change");

    // ==========================================================================
    // Clock and comparator
    // ==========================================================================

    bit clock_running = 1'b0;
    int rises         = 0;
    integer seed      = 7;

    always begin
        #(HALF);
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    always @(posedge clk)
        if (en === 1'b1)
            rises++;

    always @(posedge strobe) begin
        #(DECISION);
        cmp = $random(seed) & 1;
    end

    task automatic at_low(input int rise, input real offset);
        while (!(clk === 1'b0 && rises == rise))
            @(clk);
        #(offset);
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin
        clk = 1'bx;
        en  = 1'bx;
        sel = 2'bxx;
        cmp = 1'bx;
        #(20.0);

        // reset with every other input still unknown
        en = 1'b0;
        #(1.0);
        watching = 1'b1;
        #(2000.0);

        // clock running while off, SEL and the comparator still unknown
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);

        // the comparator latch holds a level once powered; SEL is ignored until DONE
        cmp = 1'b0;
        @(posedge clk);
        #(1.0);
        rises = 0;
        en = 1'b1;
        at_low(7, 100.0);
        sel = 2'b10;
        at_low(16, 100.0);
        sel = 2'b01;
        at_low(20, 250.0);
        en = 1'b0;
        repeat (3) @(posedge clk);

        // second enable just before a rise, SEL unknown again while off
        sel = 2'bxx;
        @(negedge clk);
        #(HALF - 1.0);
        rises = 0;
        en = 1'b1;
        at_low(8, 100.0);
        sel = 2'b11;
        at_low(14, 100.0);
        en = 1'b0;

        // EN low in the middle of a search, then a third enable
        repeat (2) @(posedge clk);
        #(1.0);
        rises = 0;
        en = 1'b1;
        at_low(6, 50.0);
        en = 1'b0;
        repeat (2) @(posedge clk);
        #(1.0);
        rises = 0;
        en = 1'b1;
        at_low(13, 100.0);

        $display("laksense_sar_reset summary: samples=%0d unknown_outputs=%0d", samples, unknown_outputs);
        $finish;
    end

    // hang guard
    initial begin
        #(1.0e6);
        $display("laksense_sar_reset: sequence did not finish");
        $finish;
    end

endmodule
