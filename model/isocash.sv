`timescale 1ns / 1ps

// held current against the differential input at the opening of s4 (phi_az falling)
module isocash #(
    // the copier's own error from track to hold per ua of input, static, both sides at full
    // size: the currents that x's move from track to hold takes through the resistance at x
    parameter real hold_gain = 0.0,
    // x's move from track to the read, coupled through the wiring onto dip and din, where dcfa
    // does not attenuate it: the held current's change through va - vb per ua of input
    parameter real x_coupling_gain = 0.0,
    // phi_t's excursion above its rail in the last ns of track moves the sample loop, and the
    // part of (va - vb) - (dip - din) that has not settled when s4 opens stays on c1
    parameter real track_kick_gain = 0.0,
    // front end's output resistance and the pins' differential voltage in track
    parameter real r_frontend_ohm = 1.0e30,
    parameter real swing_pin_v_per_ua = 0.0,
    // sample loop: transconductance, closed-loop second-order response, slew limit
    parameter real gm_loop_s = 1.0e-3,
    parameter real tau_loop_s = 5.0e-9,
    parameter real zeta_loop = 0.7,
    parameter real slew_ua_per_ns = 1.0e6,
    // differential-mode charge of s1 on va per ua, against va's capacitance and the dcfa loop
    parameter real q_s1_c_per_ua = 0.0,
    parameter real c_va_f = 1.0e-12,
    parameter real dcfa_attenuation = 1.0,
    parameter real offset_ua = 0.0,
    // rms noise frozen at sampling, and of the mean over the read window
    parameter real noise_frozen_ua = 0.0,
    parameter real noise_read_ua = 0.0,
    parameter integer seed = 1,
    parameter real time_step_ns = 0.25
) (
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

    localparam real micro = 1.0e-6;

    // held error terms, each in ua per ua of input
    localparam real gain_hold = hold_gain;
    localparam real gain_frontend = -swing_pin_v_per_ua / r_frontend_ohm / micro;
    localparam real gain_s1 = gm_loop_s * q_s1_c_per_ua / (c_va_f * dcfa_attenuation) / micro;
    localparam real gain_x = x_coupling_gain;
    localparam real gain_kick = track_kick_gain;
    localparam real gain_error = gain_hold + gain_frontend + gain_s1 + gain_x + gain_kick;

    localparam real omega_ns = 1.0e-9 / tau_loop_s;

    integer state = seed;
    real loop_ua = 0.0;
    real rate_ua_per_ns = 0.0;
    real held_ua = 0.0;
    real read_ua = 0.0;

    function real normal();
        normal = $dist_normal(state, 0, 1000000) / 1.0e6;
    endfunction

    // sample loop, closed while s1 conducts
    real drive;
    real acceleration;
    always begin
        #(time_step_ns);
        if (phi_s) begin
            drive = phi_t ? i_inp_ua - i_inn_ua : 0.0;
            acceleration = omega_ns * omega_ns * (drive - loop_ua)
                - 2.0 * zeta_loop * omega_ns * rate_ua_per_ns;
            rate_ua_per_ns = rate_ua_per_ns + acceleration * time_step_ns;
            if (rate_ua_per_ns > slew_ua_per_ns) rate_ua_per_ns = slew_ua_per_ns;
            if (rate_ua_per_ns < -slew_ua_per_ns) rate_ua_per_ns = -slew_ua_per_ns;
            loop_ua = loop_ua + rate_ua_per_ns * time_step_ns;
        end else begin
            rate_ua_per_ns = 0.0;
        end
    end

    // sampling instant
    always @(negedge phi_az)
        held_ua = loop_ua * (1.0 + gain_error) + offset_ua + noise_frozen_ua * normal();

    always @(posedge phi_h) read_ua = held_ua + noise_read_ua * normal();

    always @(phi_h or read_ua) begin
        i_outp_ua = phi_h ? read_ua / 2.0 : 0.0;
        i_outn_ua = phi_h ? -read_ua / 2.0 : 0.0;
    end

endmodule
