// Selector with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module selector_cosim (
    input  wire [7:0]  din,
    output wire [31:0] dout
);

    selector core (
        .CLK   (din[6]),
        .RST_N (din[7]),
        .CODE  (din[5:0]),
        .POS   (dout[15:0]),
        .NEG   (dout[31:16])
    );

endmodule
