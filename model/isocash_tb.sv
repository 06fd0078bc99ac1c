`timescale 1ns / 1ps

// the model in its column at 2 MS/s: holds start at 1250 ns and every 500 ns after. every
// change of a column is written as a row, with the phases as 1 ns ramps that cross half the
// supply where the model's phase wires switch
module isocash_tb;

    parameter real supply_v = 3.3;
    parameter real sine_ua = 160.0;
    parameter integer sine_cycles = 449;
    parameter integer record_samples = 4096;

    localparam real period_ns = 500.0;
    localparam real first_hold_ns = 1250.0;
    localparam real pi = 3.141592653589793;

    reg phi_az = 1, phi_s = 1, phi_t = 1, phi_h = 0, phi_r = 1;
    real i_inp_ua = 0.0, i_inn_ua = 0.0;
    wire real i_outp_ua, i_outn_ua;

    isocash dut (
        .phi_az(phi_az), .phi_s(phi_s), .phi_t(phi_t), .phi_h(phi_h), .phi_r(phi_r),
        .i_inp_ua(i_inp_ua), .i_inn_ua(i_inn_ua),
        .i_outp_ua(i_outp_ua), .i_outn_ua(i_outn_ua)
    );

    `include "model_params.svh"

    integer record_file;
    reg [8*256-1:0] path;
    reg sine;
    real phaz_v = supply_v, phh_v = 0.0;
    real input_ua = 0.0;

    task row;
        $fwrite(record_file, "%.12e %.9e %.9e %.9e %.9e %.6f %.6f\n", $realtime * 1.0e-9,
                i_outp_ua * 1.0e-6, i_outn_ua * 1.0e-6, i_inp_ua * 1.0e-6, i_inn_ua * 1.0e-6,
                phaz_v, phh_v);
    endtask

    task set_input(input real value);
        begin
            input_ua = value;
            i_inp_ua = value / 2.0;
            i_inn_ua = -value / 2.0;
        end
    endtask

    // the outputs switch a delta after phi_h, so a row is written on either side
    always @(i_outp_ua or i_outn_ua) row;

    // phase edges, each a 1 ns ramp
    task falls_az;
        begin
            row; #0.5 phaz_v = supply_v / 2.0; phi_az = 0; row; #0.5 phaz_v = 0.0; row;
        end
    endtask

    task rises_az;
        begin
            row; #0.5 phaz_v = supply_v / 2.0; phi_az = 1; row; #0.5 phaz_v = supply_v; row;
        end
    endtask

    task rises_h;
        begin
            row; #0.5 phh_v = supply_v / 2.0; phi_h = 1; phi_r = 1; row; #0.5 phh_v = supply_v; row;
        end
    endtask

    task falls_h;
        begin
            row; #0.5 phh_v = supply_v / 2.0; row; phi_h = 0; phi_r = 0; #0.5 phh_v = 0.0; row;
        end
    endtask

    // one period from the opening of s4; the track after the hold starts 250 ns later
    task period;
        begin
            falls_az;
            #2 phi_s = 0;
            #2 phi_t = 0;
            #2 rises_h;
            #238 falls_h;
            #2 phi_t = 1;
            #2 phi_s = 1;
            #2 rises_az;
        end
    endtask

    // pedestal: -200 to +200 ua in 25 ua steps, each set 55 ns into a hold with a 5 ns ramp
    task pedestal_input;
        integer level;
        begin
            set_input(-200.0);
            #1805;
            for (level = 1; level <= 16; level = level + 1) begin
                row; #5 set_input(-200.0 + 25.0 * level); row;
                #495;
            end
        end
    endtask

    // sine, updated every nanosecond
    task sine_input;
        forever begin
            #1 set_input(sine_ua * $sin(2.0 * pi * sine_cycles * $realtime
                                        / (record_samples * period_ns)));
        end
    endtask

    integer count;
    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("error: no +table=file");
            $finish;
        end
        sine = $test$plusargs("sine");
        record_file = $fopen(path, "w");
        if (record_file == 0) begin
            $display("error: cannot write %0s", path);
            $finish;
        end
        $fwrite(record_file, "time iop ion iip iin phaz phh\n");
        row;
        count = sine ? record_samples + 4 : 18;
        fork
            if (sine) sine_input; else pedestal_input;
            begin
                // reset is track with the refresh closed
                #(first_hold_ns);
                repeat (count) fork
                    period;
                    #(period_ns);
                join
                row;
                $fclose(record_file);
                $finish;
            end
        join
    end

endmodule
