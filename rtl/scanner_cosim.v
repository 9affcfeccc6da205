`timescale 1ns / 1ps
`default_nettype none

// top of the d_cosim library only
// d_cosim starts every output at 0, and ngspice's Verilator shim keeps the last state that it
// reported from one run to the next, so every output leaves the library idle at 0. The selects
// are inverted for that, and park_n is already low while idle.
module scanner_cosim (
    input  wire       clock,
    input  wire       reset,
    input  wire       start,
    output wire [7:0] select,
    output wire       park_n
);

    wire [7:0] select_n;

    scanner scan (
        .clock(clock),
        .reset(reset),
        .start(start),
        .select_n(select_n),
        .park_n(park_n)
    );

    assign select = ~select_n;

endmodule

`default_nettype wire
