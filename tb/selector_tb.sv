// Selector against the DWA reference's vectors, one code a clock

`timescale 1ns / 1ps

module selector_tb;

    localparam realtime HALF_PERIOD = 162.76ns;
    localparam int      SHOWN = 10;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic [5:0]  CODE;
    logic [15:0] POS;
    logic [15:0] NEG;

    selector dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    string       path;
    string       line;
    int          file;
    int          fields;
    int          failures = 0;
    int          checked = 0;
    logic [5:0]  code;
    logic [15:0] pos_expected;
    logic [15:0] neg_expected;
    logic [5:0]  code_applied;
    logic [15:0] pos_due;
    logic [15:0] neg_due;
    bit          pending = 1'b0;

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        RST_N = 1'b0;
        CODE  = 6'd0;
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;

        // The code goes in on the falling edge and is registered on the next rising edge, so the
        // outputs are compared on the falling edge after, just before the next code goes in.
        forever begin
            fields = -1;
            if ($fgets(line, file) != 0)
                fields = $sscanf(line, "%h %h %h", code, pos_expected, neg_expected);
            @(negedge CLK);
            if (pending) begin
                checked++;
                if (POS !== pos_due || NEG !== neg_due) begin
                    failures++;
                    if (failures <= SHOWN)
                        $display("mismatch at vector %0d: code %0d gave POS %h NEG %h, expected %h %h",
                                 checked, $signed(code_applied), POS, NEG, pos_due, neg_due);
                end
            end
            if (fields == -1)
                break;
            // Icarus 13 reads $isunknown of a concatenation over 32 bits as 1, so each field is tested alone
            if (fields != 3 || $isunknown(code) || $isunknown(pos_expected) || $isunknown(neg_expected))
                $fatal(1, "vector %0d of %s cannot be read: %s", checked + 1, path, line);
            CODE         = code;
            code_applied = code;
            pos_due      = pos_expected;
            neg_due      = neg_expected;
            pending      = 1'b1;
        end

        $fclose(file);
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
