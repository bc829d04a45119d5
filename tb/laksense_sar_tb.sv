// ------------------------------------------------------------------------------
// laksense_sar_tb.sv : self-checking SAR testbench around a channel model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module laksense_sar_tb;

    // ==========================================================================
    // Channel model constants
    // ==========================================================================

    localparam real VDD         = 1.2;
    localparam real STEP        = VDD / 240.0;
    localparam real TAP         = VDD * 150.0 / 240.0;
    localparam real VP_TAU      = 95.0;     // ns
    localparam real DECISION    = 15.0;     // ns, comparator latch after the strobe
    localparam real GAP         = 25.0;     // ns, non-overlap before the reset closes
    localparam real INJECTION   = 0.012;    // V on OUT once the reset opens
    localparam real CMP_SPREAD  = 0.007;    // V, comparator offsets drawn within this
    localparam real HALF        = 500.0;    // ns, 1 MHz clock
    localparam real SEL_WINDOW  = 50.0;     // ns, SEL setup and hold at CLK fall

    // rises after EN at which the sequence moves on
    localparam int FIRST_TRIAL  = 3;        // low phase of the first release
    localparam int LAST_STROBE  = 9;
    localparam int DONE_RISE    = 9;        // DONE rises at the fall after this rise
    localparam int FIRST_READ   = 10;

    localparam logic [5:0] MIDDLE = 6'b100000;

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

    // ==========================================================================
    // Scoreboard
    // ==========================================================================

    int checks   = 0;
    int failures = 0;
    bit watching = 1'b0;
    int rises    = 0;           // CLK rises since EN rose

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL %12.3f ns  cycle %0d  %s", $realtime, rises, what);
        end
    endtask

    // ==========================================================================
    // String DAC, amplifier in reset, comparator
    // ==========================================================================

    real     ota_offset   = 0.0;
    real     cmp_offset   = 0.0;
    real     vp_from      = TAP;
    real     vp_to        = TAP;
    realtime vp_since     = 0.0;
    logic    reset_closed = 1'b1;
    realtime cmp_time     = -1.0;

    function automatic real dac(input logic [5:0] value);
        return VDD * (118.0 + value) / 240.0;
    endfunction

    function automatic real vp_now();
        return vp_to + (vp_from - vp_to) * $exp(-($realtime - vp_since) / VP_TAU);
    endfunction

    always @(code) begin
        vp_from  = vp_now();
        vp_to    = dac(code);
        vp_since = $realtime;
    end

    // phase block: the reset closes a gap after its request and opens at once
    always @(posedge rst_req) begin
        #(GAP);
        if (rst_req === 1'b1)
            reset_closed = 1'b1;
    end

    always @(negedge rst_req)
        reset_closed = 1'b0;

    // StrongARM with SR latch: samples at the strobe, holds until the next
    always @(posedge strobe) begin : comparator
        real difference;
        bit  decision;
        difference = vp_now() + ota_offset + (reset_closed ? 0.0 : INJECTION) - TAP;
        decision   = difference > cmp_offset;
        check(!reset_closed, "reset open at the strobe");
        #(DECISION);
        cmp_time = $realtime;
        cmp      = decision;
    end

    // ==========================================================================
    // Reference sequence
    // ==========================================================================

    logic [5:0] ref_bits    = 6'b0;
    logic [1:0] ref_channel = 2'b00;
    logic [1:0] sel_taken   = 2'b00;
    bit         reset_only  = 1'b0;
    logic [5:0] expected_final;
    bit         reached [0:63];

    function automatic logic [5:0] trial_bit(input int trial);
        logic [5:0] value = 6'b0;
        if (trial >= 1 && trial <= 6)
            value[6 - trial] = 1'b1;
        return value;
    endfunction

    task automatic expect_outputs(input logic [5:0] exp_code, input bit exp_rst, input bit exp_drv,
                                  input bit exp_strobe, input bit exp_done, input logic [1:0] exp_sel,
                                  input string phase);
        check(code    === exp_code,   $sformatf("%s: code %b, expected %b", phase, code, exp_code));
        check(rst_req === exp_rst,    $sformatf("%s: rst_req %b, expected %b", phase, rst_req, exp_rst));
        check(drv_req === exp_drv,    $sformatf("%s: drv_req %b, expected %b", phase, drv_req, exp_drv));
        check(strobe  === exp_strobe, $sformatf("%s: strobe %b, expected %b", phase, strobe, exp_strobe));
        check(done    === exp_done,   $sformatf("%s: done %b, expected %b", phase, done, exp_done));
        check(sel_req === exp_sel,    $sformatf("%s: sel_req %b, expected %b", phase, sel_req, exp_sel));
    endtask

    // Outputs change only at edges, which the monitors below enforce, so the
    // value at the end of a phase is the value it held throughout.
    task automatic phase_end();
        int trial;
        if (en !== 1'b1) begin
            expect_outputs(MIDDLE, 1'b1, 1'b0, 1'b0, 1'b0, 2'b00, "off state");
        end else if (clk) begin
            if (rises >= FIRST_TRIAL + 1 && rises <= LAST_STROBE) begin
                trial = rises - FIRST_TRIAL;
                ref_bits[6 - trial] = ~cmp;
                expect_outputs(ref_bits | trial_bit(trial + 1), 1'b1, 1'b0, 1'b1, 1'b0, 2'b00,
                               $sformatf("trial %0d decided", trial));
            end else if (rises <= FIRST_TRIAL) begin
                expect_outputs(MIDDLE, 1'b1, 1'b0, 1'b0, 1'b0, 2'b00, "before the first release, CLK high");
            end else begin
                expect_outputs(ref_bits, 1'b1, 1'b0, 1'b0, 1'b1, ref_channel, "read state, CLK high");
            end
        end else begin
            if (rises < FIRST_TRIAL) begin
                expect_outputs(MIDDLE, 1'b1, 1'b0, 1'b0, 1'b0, 2'b00, "before the first release, CLK low");
            end else if (rises <= DONE_RISE - 1) begin
                trial = rises - FIRST_TRIAL + 1;
                expect_outputs(ref_bits | trial_bit(trial), 1'b0, 1'b0, 1'b0, 1'b0, 2'b00,
                               $sformatf("trial %0d settling", trial));
            end else if (rises == DONE_RISE) begin
                expect_outputs(ref_bits, 1'b0, 1'b0, 1'b0, 1'b1, 2'b00, "DC level after DONE");
                check(code === expected_final,
                      $sformatf("final code %0d, expected %0d (offsets %.2f and %.2f mV)",
                                code, expected_final, 1e3 * ota_offset, 1e3 * cmp_offset));
                if (code === expected_final)
                    reached[code] = 1'b1;
            end else if (reset_only) begin
                expect_outputs(ref_bits, 1'b1, 1'b0, 1'b0, 1'b1, ref_channel, "reset-only cycle after SEL");
            end else begin
                expect_outputs(ref_bits, 1'b0, 1'b1, 1'b0, 1'b1, ref_channel, "read, CLK low");
            end
        end
    endtask

    // ==========================================================================
    // Clock with stops
    // ==========================================================================

    bit      clock_stopped = 1'b0;
    realtime rise_time     = -1.0;
    realtime fall_time     = -1.0;
    realtime en_fall_time  = -1.0;

    // The generator keeps its 500 ns grid while stopped, so a stop of whole
    // cycles leaves the phase of EN and SEL events unchanged.
    always begin
        #(HALF);
        if (!clock_stopped) begin
            if (watching)
                phase_end();
            if (clk) begin
                if (en === 1'b1)
                    sel_taken = sel;
                fall_time = $realtime;
                clk       = 1'b0;
            end else begin
                if (en === 1'b1) begin
                    rises++;
                    if (rises >= FIRST_READ) begin
                        reset_only = (sel_taken !== ref_channel);
                        if (reset_only)
                            ref_channel = sel_taken;
                    end
                end
                rise_time = $realtime;
                clk       = 1'b1;
            end
        end
    end

    // ==========================================================================
    // Output monitors
    // ==========================================================================

    realtime strobe_last = -1.0, rst_last = -1.0, drv_last = -1.0;
    realtime sel_last    = -1.0, done_last = -1.0, code_last = -1.0;

    function automatic bit at_edge();
        return $realtime == rise_time || $realtime == fall_time || $realtime == en_fall_time;
    endfunction

    task automatic single_change(input string name, inout realtime last);
        check($realtime != last, {name, " changes twice in one instant"});
        last = $realtime;
    endtask

    always @(strobe) if (watching) begin
        check(at_edge(), "strobe changes away from a CLK edge");
        single_change("strobe", strobe_last);
    end

    always @(rst_req) if (watching) begin
        check(at_edge(), "rst_req changes away from a CLK edge");
        single_change("rst_req", rst_last);
    end

    always @(drv_req) if (watching) begin
        check(at_edge(), "drv_req changes away from a CLK edge");
        single_change("drv_req", drv_last);
    end

    always @(sel_req) if (watching) begin
        check($realtime == rise_time || $realtime == en_fall_time, "sel_req changes away from a CLK rise");
        check(rst_req === 1'b1, "sel_req changes while the reset is open");
        single_change("sel_req", sel_last);
    end

    always @(done) if (watching) begin
        check($realtime == fall_time || $realtime == en_fall_time, "done changes away from a CLK fall");
        if (done === 1'b1)
            check(rises == DONE_RISE, $sformatf("DONE after %0d CLK rises from EN", rises));
        single_change("done", done_last);
    end

    // While CLK is high the code takes the next trial at the rise and the
    // decision once the latch flips. It holds through the fall and the low phase.
    always @(code) if (watching) begin
        check($realtime == en_fall_time || (clk === 1'b1 && ($realtime == rise_time || $realtime == cmp_time)),
              $sformatf("code changes to %b away from a CLK rise or a decision while CLK is high", code));
        single_change("code", code_last);
    end

    // ==========================================================================
    // Stimulus tasks
    // ==========================================================================

    integer seed = 20261220;

    // The search must end on the balance, in codes, rounded down and clipped
    // to the range.
    task automatic set_balance(input real balance);
        real threshold;
        cmp_offset = CMP_SPREAD * ($itor($random(seed) % 1000) / 1000.0);
        ota_offset = cmp_offset - (balance - 32.0) * STEP - INJECTION;
        threshold  = 32.0 + (cmp_offset - ota_offset - INJECTION) / STEP;
        if (threshold < 0.0)
            expected_final = 6'd0;
        else if (threshold >= 63.0)
            expected_final = 6'd63;
        else
            expected_final = $rtoi(threshold);
    endtask

    task automatic set_en(input logic value);
        if (value === 1'b1) begin
            rises       = 0;
            ref_bits    = 6'b0;
            ref_channel = 2'b00;
            sel_taken   = 2'b00;
            reset_only  = 1'b0;
        end else begin
            en_fall_time = $realtime;
        end
        en = value;
    endtask

    task automatic set_sel(input logic [1:0] value);
        bit clear_of_fall;
        clear_of_fall = ($realtime - fall_time >= SEL_WINDOW) &&
                        (clk === 1'b0 || clock_stopped || rise_time + HALF - $realtime >= SEL_WINDOW);
        check(clear_of_fall, "stimulus keeps SEL setup and hold at CLK fall");
        sel = value;
    endtask

    task automatic at_high(input int rise, input real offset);
        while (!(clk === 1'b1 && rises == rise))
            @(clk);
        #(offset);
    endtask

    task automatic at_low(input int rise, input real offset);
        while (!(clk === 1'b0 && rises == rise))
            @(clk);
        #(offset);
    endtask

    // EN phase: 0 just before a rise, 1 just after, 2 mid low, 3 mid high
    task automatic enable(input int phase);
        case (phase)
            0: begin @(negedge clk); #(HALF - 1.0); end
            1: begin @(posedge clk); #(1.0); end
            2: begin @(negedge clk); #(HALF / 2); end
            default: begin @(posedge clk); #(HALF / 2); end
        endcase
        set_en(1'b1);
    endtask

    task automatic expect_off(input string why);
        #(1.0);
        expect_outputs(MIDDLE, 1'b1, 1'b0, 1'b0, 1'b0, 2'b00, why);
    endtask

    task automatic disable_after(input int rise, input real offset, input int off_cycles);
        at_low(rise, offset);
        set_en(1'b0);
        expect_off("EN low");
        repeat (off_cycles) @(posedge clk);
    endtask

    task automatic calibrate(input real balance, input int phase, input int last_rise);
        set_balance(balance);
        enable(phase);
        disable_after(last_rise, 200.0, 2);
    endtask

    // The clock stops 100 ns into a phase, after any decision has settled.
    task automatic stop_clock(input int cycles, input string where);
        logic [11:0] held;
        clock_stopped = 1'b1;
        held = {code, rst_req, drv_req, sel_req, strobe, done};
        #(cycles * 2.0 * HALF);
        check({code, rst_req, drv_req, sel_req, strobe, done} === held,
              {"outputs hold with CLK stopped ", where});
        clock_stopped = 1'b0;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin
        clk = 1'b0;
        en  = 1'b0;
        sel = 2'b00;
        cmp = 1'b0;
        for (int value = 0; value < 64; value++)
            reached[value] = 1'b0;
        #(1.0);
        watching = 1'b1;
        repeat (3) @(posedge clk);

        // every balance code, EN just before and just after a rise
        for (int target = 0; target < 64; target++)
            calibrate(target + 0.5, target % 2, FIRST_READ + 2);

        // balance beyond both ends, EN in the middle of a phase
        calibrate(-4.5, 2, FIRST_READ + 1);
        calibrate(70.5, 3, FIRST_READ + 1);
        calibrate(-0.5, 0, FIRST_READ);
        calibrate(63.7, 1, FIRST_READ);

        // EN low in the middle of a search, then a clean recalibration
        set_balance(45.5);
        enable(0);
        at_high(6, 200.0);
        set_en(1'b0);
        expect_off("EN low during a trial, CLK high");
        repeat (2) @(posedge clk);
        calibrate(12.5, 1, FIRST_READ + 1);

        set_balance(3.5);
        enable(1);
        disable_after(7, 100.0, 3);
        calibrate(58.5, 0, FIRST_READ + 1);

        set_balance(30.5);
        enable(0);
        at_low(2, 100.0);
        set_en(1'b0);
        expect_off("EN low before the first release");
        repeat (1) @(posedge clk);
        calibrate(33.5, 0, FIRST_READ + 2);

        // SEL during calibration and at several points of the read cycle
        set_balance(27.5);
        enable(1);
        at_high(5, 100.0);
        set_sel(2'b10);
        at_high(FIRST_READ + 2, 5.0);
        set_sel(2'b01);                 // early in CLK high
        at_high(FIRST_READ + 5, HALF - 60.0);
        set_sel(2'b11);                 // 60 ns before the fall
        at_low(FIRST_READ + 8, 60.0);
        set_sel(2'b00);                 // 60 ns after the fall
        at_high(FIRST_READ + 9, 100.0);
        set_sel(2'b10);                 // inside the reset-only cycle
        at_low(FIRST_READ + 13, 300.0);
        set_sel(2'b01);                 // mid low
        at_low(FIRST_READ + 16, HALF - 10.0);
        set_sel(2'b11);                 // 10 ns before the rise
        at_low(FIRST_READ + 19, 100.0);
        set_sel(2'b00);                 // pulse that ends before the fall
        #(300.0);
        set_sel(2'b11);
        at_high(FIRST_READ + 21, 200.0);
        set_sel(2'b11);                 // same channel again
        disable_after(FIRST_READ + 24, 250.0, 2);

        set_balance(52.5);
        enable(0);
        at_low(DONE_RISE, 100.0);
        set_sel(2'b01);                 // during the DC level cycle
        disable_after(FIRST_READ + 4, 250.0, 2);
        set_sel(2'b00);

        // CLK stopped in each phase, during calibration and reads
        set_balance(21.5);
        enable(1);
        at_high(2, 100.0);
        stop_clock(4, "before the first release, CLK high");
        at_high(5, 100.0);
        stop_clock(5, "during a trial, CLK high");
        at_low(6, 100.0);
        stop_clock(5, "during a trial, CLK low");
        at_low(DONE_RISE, 100.0);
        stop_clock(3, "at the DC level");
        at_high(FIRST_READ + 3, 100.0);
        stop_clock(5, "during reads, CLK high");
        at_low(FIRST_READ + 4, 100.0);
        stop_clock(10, "during reads, CLK low");
        at_low(FIRST_READ + 5, 100.0);
        set_en(1'b0);
        expect_off("EN low during a read");
        clock_stopped = 1'b1;
        #(3000.0);
        check({code, rst_req, drv_req, sel_req, strobe, done} === {MIDDLE, 1'b1, 1'b0, 2'b00, 1'b0, 1'b0},
              "outputs hold in the off state with CLK stopped");
        clock_stopped = 1'b0;
        calibrate(41.5, 0, FIRST_READ + 1);

        // coverage of the final codes
        for (int value = 0; value < 64; value++)
            check(reached[value], $sformatf("final code %0d reached", value));

        $display("laksense_sar_tb summary: checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // hang guard
    initial begin
        #(5.0e6);
        check(1'b0, "sequence did not finish");
        $display("laksense_sar_tb summary: checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
