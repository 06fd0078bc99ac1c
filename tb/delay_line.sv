`timescale 1ns / 1ps

// the transistor clock generator's delay line: each tap repeats its input after its own
// delay, and reset forces every tap high at once
module delay_line #(
    parameter real TAP1 = 3.52,
    parameter real TAP2 = 2.58,
    parameter real TAP3 = 2.58,
    parameter real TAP4 = 2.47
) (
    input  logic d0,
    input  logic rst_n,
    output logic d1,
    output logic d2,
    output logic d3,
    output logic d4
);

    logic delayed1, delayed2, delayed3, delayed4;

    assign #(TAP1) delayed1 = d0;
    assign #(TAP2) delayed2 = d1;
    assign #(TAP3) delayed3 = d2;
    assign #(TAP4) delayed4 = d3;

    assign d1 = delayed1 | ~rst_n;
    assign d2 = delayed2 | ~rst_n;
    assign d3 = delayed3 | ~rst_n;
    assign d4 = delayed4 | ~rst_n;

endmodule
