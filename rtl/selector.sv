// Tri-level data-weighted averaging selector for the 16 unit cells of the DAC.
// A positive code c sets the c cells that start at the positive pointer to +1 (wrapping at 16) and advances
// that pointer by c, and a negative code does the same with the negative pointer and sets its cells to -1.
// All other cells dump (POS = NEG = 1), codes beyond +/-16 are clamped, and the outputs are registered on the
// rising CLK edge. An asynchronous active-low reset dumps every cell and clears both pointers.

module selector (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [5:0]  CODE,
    output logic [15:0] POS,
    output logic [15:0] NEG
);

    logic [3:0]  positive_pointer;
    logic [3:0]  negative_pointer;
    logic [4:0]  magnitude;
    logic        negative;
    logic [3:0]  start;
    logic [15:0] thermometer;
    logic [31:0] doubled;
    logic [15:0] window;

    // clamp and split
    assign negative  = CODE[5];
    assign magnitude = negative ? ((CODE < 6'b110000) ? 5'd16 : 5'd0 - CODE[4:0])
                                : ((CODE > 6'd16) ? 5'd16 : CODE[4:0]);

    // rotated window of cells in use
    assign start       = negative ? negative_pointer : positive_pointer;
    assign thermometer = (magnitude == 5'd16) ? 16'hffff : ((16'h1 << magnitude) - 16'h1);
    assign doubled     = {thermometer, thermometer} << start;
    assign window      = doubled[31:16];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            positive_pointer <= 4'd0;
            negative_pointer <= 4'd0;
            POS              <= 16'hffff;
            NEG              <= 16'hffff;
        end else begin
            POS <= negative ? ~window : 16'hffff;
            NEG <= negative ? 16'hffff : ~window;
            if (negative)
                negative_pointer <= negative_pointer + magnitude[3:0];
            else
                positive_pointer <= positive_pointer + magnitude[3:0];
        end
    end

endmodule
