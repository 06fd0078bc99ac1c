`timescale 1ns / 1ps

// the delay line stays a transistor block: d0 leaves here, d1 to d4 come back, and reset
// forces every tap high in that block
module clkgen (
    input  logic clk2x,
    input  logic rst_n,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    input  logic d4,
    output logic d0,
    output logic phi_az,
    output logic phi_az_b,
    output logic phi_s,
    output logic phi_s_b,
    output logic phi_t,
    output logic phi_t_b,
    output logic phi_h,
    output logic phi_h_b,
    output logic phi_r,
    output logic phi_r_b,
    output logic phi_d,
    output logic phi_d_b,
    output logic phi_c,
    output logic phi_c_b
);

    logic track;
    logic reset;

    // toggle flip-flop, track while high. rst_n is asynchronous, without a synchroniser,
    // because the first hold must start on the first rising edge after the release
    always_ff @(posedge clk2x or negedge rst_n)
        if (!rst_n)
            track <= 1'b1;
        else
            track <= ~track;

    assign reset = ~rst_n;
    assign d0 = track;

    // phase gates
    assign phi_az = d0 & d4;
    assign phi_s = d1 & d3;
    assign phi_t = d2;
    assign phi_h = ~d0 & ~d3;
    assign phi_r = (~d0 & ~d3) | reset;
    assign phi_d = ~d2 | reset;
    assign phi_c = d2 & ~reset;

    // complements
    assign phi_az_b = ~phi_az;
    assign phi_s_b = ~phi_s;
    assign phi_t_b = ~phi_t;
    assign phi_h_b = ~phi_h;
    assign phi_r_b = ~phi_r;
    assign phi_d_b = ~phi_d;
    assign phi_c_b = ~phi_c;

endmodule
