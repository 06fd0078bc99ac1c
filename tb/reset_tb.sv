`timescale 1ns / 100fs

// rst_n is asserted at time 0 with clk2x running; every output must be known from then on,
// through the release, a second assertion in hold and its release
module reset_tb;

    parameter real TAP1 = 3.52;
    parameter real TAP2 = 2.58;
    parameter real TAP3 = 2.58;
    parameter real TAP4 = 2.47;

    localparam real PERIOD = 250.0;
    localparam real HIGH = 125.0;
    localparam real STEP = 0.25;
    localparam real START = 0.1;
    localparam real STOP = 5000.0;
    localparam int SHOWN = 20;

    logic clk2x = 1'b0;
    logic rst_n;
    logic [14:0] outputs;
    logic d1, d2, d3, d4;

    clkgen dut (
        .clk2x(clk2x), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .d4(d4), .d0(outputs[0]),
        .phi_az(outputs[1]), .phi_az_b(outputs[2]), .phi_s(outputs[3]), .phi_s_b(outputs[4]),
        .phi_t(outputs[5]), .phi_t_b(outputs[6]), .phi_h(outputs[7]), .phi_h_b(outputs[8]),
        .phi_r(outputs[9]), .phi_r_b(outputs[10]), .phi_d(outputs[11]), .phi_d_b(outputs[12]),
        .phi_c(outputs[13]), .phi_c_b(outputs[14])
    );

    delay_line #(.TAP1(TAP1), .TAP2(TAP2), .TAP3(TAP3), .TAP4(TAP4)) line (
        .d0(outputs[0]), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .d4(d4)
    );

    int samples = 0;
    int unknowns = 0;

    initial rst_n = 1'b0;

    initial forever begin
        clk2x = 1'b1;
        #(HIGH);
        clk2x = 1'b0;
        #(PERIOD - HIGH);
    end

    // releases at 1125 ns and 1 ns after the rising edge at 3000 ns, assertion in hold
    initial begin
        #(1125.0);
        rst_n = 1'b1;
        #(1800.0 - 1125.0);
        rst_n = 1'b0;
        #(3001.0 - 1800.0);
        rst_n = 1'b1;
    end

    // every output, every quarter nanosecond, off the design's time grid
    initial begin
        #(START + 0.0005);
        while ($realtime < STOP) begin
            samples = samples + 1;
            foreach (outputs[index])
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    unknowns = unknowns + 1;
                    if (unknowns <= SHOWN)
                        $display("unknown output %0d is %b at %.3f ns", index, outputs[index], $realtime);
                end
            #(STEP);
        end
        $display("check samples %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
