`timescale 1ns / 1ps

// ideal held current, sampled at the opening of s4 (phi_az falling) and delivered as
// +-i/2 while phi_h is high
module isocash (
    input wire phi_az,
    input wire phi_s,
    input wire phi_t,
    input wire phi_h,
    input wire phi_r,
    input real i_inp_ua,
    input real i_inn_ua,
    output real i_outp_ua,
    output real i_outn_ua
);

    real held_ua = 0.0;

    always @(negedge phi_az) held_ua = i_inp_ua - i_inn_ua;

    always @(phi_h or held_ua) begin
        i_outp_ua = phi_h ? held_ua / 2.0 : 0.0;
        i_outn_ua = phi_h ? -held_ua / 2.0 : 0.0;
    end

endmodule
