`timescale 1ns / 1ps
`default_nettype none

module scanner (
    input  wire       clock,
    input  wire       reset,
    input  wire       start,
    output wire [7:0] select_n,
    output wire       park_n
);

    reg [7:0] token;

    // reset is asynchronous, and start wins over the shift
    always @(posedge clock or posedge reset)
        if (reset)
            token <= 8'b0;
        else if (start)
            token <= 8'b1;
        else
            token <= {token[6:0], 1'b0};

    assign select_n = ~token;
    assign park_n = |token;

endmodule

`default_nettype wire
