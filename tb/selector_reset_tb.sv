// Power-up and mid-stream reset of the selector

`timescale 1ns / 1ps

module selector_reset_tb;

    localparam realtime     HALF_PERIOD = 162.76ns;
    localparam logic [15:0] DUMP = 16'hffff;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic [5:0]  CODE;
    logic [15:0] POS;
    logic [15:0] NEG;

    selector dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;
    bit asserted = 1'b0;
    int seed = 7;

    // unknown outputs
    // Sampled every nanosecond from the first assertion of reset on, and 1 ps after every change,
    // once POS and NEG have both been updated.
    initial begin
        @(negedge RST_N);
        asserted = 1'b1;
        forever begin
            #1ns;
            if ($isunknown(POS) || $isunknown(NEG))
                unknown_outputs++;
        end
    end

    always @(POS or NEG)
        if (asserted) begin
            #1ps;
            if ($isunknown(POS) || $isunknown(NEG))
                unknown_outputs++;
        end

    function automatic logic [15:0] cells(input int start, input int count);
        logic [15:0] mask = '0;
        for (int offset = 0; offset < count; offset++)
            mask[(start + offset) % 16] = 1'b1;
        return mask;
    endfunction

    task automatic expect_outputs(input logic [15:0] pos, input logic [15:0] neg, input string what);
        checks++;
        if (POS !== pos || NEG !== neg) begin
            failures++;
            $display("%t, %s: POS %h NEG %h, expected %h %h", $realtime, what, POS, NEG, pos, neg);
        end
    endtask

    task automatic play(input int code);
        @(negedge CLK);
        CODE = 6'(code);
    endtask

    // codes in -16..+16 that leave both pointers away from cell 0
    task automatic scatter(input int count);
        int code;
        int positive_sum = 0;
        int negative_sum = 0;
        repeat (count) begin
            code = int'($unsigned($random(seed)) % 33) - 16;
            play(code);
            if (code < 0)
                negative_sum -= code;
            else
                positive_sum += code;
        end
        if (positive_sum % 16 == 0)
            play(5);
        if (negative_sum % 16 == 0)
            play(-3);
    endtask

    // Reset is released together with the first code, which the next rising edge registers. It must
    // take cells from 0, and so must the first negative code after it.
    task automatic release_with(input int positive, input int negative, input string when);
        RST_N = 1'b1;
        CODE  = 6'(positive);
        #1ns expect_outputs(DUMP, DUMP, {when, ", just released"});
        @(posedge CLK);
        #10ns expect_outputs(DUMP, ~cells(0, positive), {when, ", first positive code"});
        play(-negative);
        @(posedge CLK);
        #10ns expect_outputs(~cells(0, negative), DUMP, {when, ", first negative code"});
    endtask

    task automatic assert_reset(input string when);
        RST_N = 1'b0;
        CODE  = 6'($random(seed));
        #1ns expect_outputs(DUMP, DUMP, {when, ", just asserted"});
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // power-up: reset from time 0 with the clock running and CODE unknown, then changing
        RST_N <= 1'b0;
        CODE  <= 'x;
        #1ns expect_outputs(DUMP, DUMP, "power-up, before the first clock");
        repeat (3) begin
            @(posedge CLK);
            #10ns expect_outputs(DUMP, DUMP, "power-up, clocked in reset");
        end
        @(negedge CLK);
        #40ns CODE = 6'd20;
        @(posedge CLK);
        #10ns expect_outputs(DUMP, DUMP, "power-up, code changed in reset");
        @(negedge CLK);
        #100ns release_with(3, 2, "power-up");

        // held over two rising edges, asserted and released between edges while CODE changes
        scatter(20);
        @(posedge CLK);
        #60ns assert_reset("held reset");
        @(negedge CLK);
        #30ns CODE = 'x;
        @(posedge CLK);
        #10ns expect_outputs(DUMP, DUMP, "held reset, unknown code");
        @(negedge CLK);
        #50ns CODE = 6'(-9);
        @(posedge CLK);
        #10ns expect_outputs(DUMP, DUMP, "held reset, negative code");
        @(negedge CLK);
        #100ns release_with(7, 4, "held reset");

        // short pulse in the low phase, no clock edge inside it
        scatter(13);
        @(negedge CLK);
        #40ns assert_reset("low-phase pulse");
        #30ns release_with(16, 16, "low-phase pulse");

        // short pulse in the high phase, which must dump the outputs of the +11 just registered
        scatter(9);
        play(11);
        @(posedge CLK);
        #20ns assert_reset("high-phase pulse");
        #80ns release_with(1, 15, "high-phase pulse");

        // reset asserted in the low phase after a code went in, before its rising edge
        scatter(17);
        play(-6);
        #25ns assert_reset("pulse before the code's edge");
        @(posedge CLK);
        #10ns expect_outputs(DUMP, DUMP, "pulse before the code's edge, clocked in reset");
        @(negedge CLK);
        #70ns release_with(9, 13, "pulse before the code's edge");

        // outputs keep running after the last release
        play(0);
        @(posedge CLK);
        #10ns expect_outputs(DUMP, DUMP, "code 0 after the last release");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
