`timescale 1ns / 1ps

// replays clk2x, rst_n and the taps of the transistor clock generator into the RTL and
// writes the RTL's outputs at the end of every time step in which they change
module edges_tb;

    localparam int INPUTS = 6;
    localparam int OUTPUTS = 15;

    logic clk2x, rst_n, d1, d2, d3, d4;
    logic [OUTPUTS-1:0] outputs;

    clkgen dut (
        .clk2x(clk2x), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .d4(d4),
        .d0(outputs[0]),
        .phi_az(outputs[1]), .phi_az_b(outputs[2]),
        .phi_s(outputs[3]), .phi_s_b(outputs[4]),
        .phi_t(outputs[5]), .phi_t_b(outputs[6]),
        .phi_h(outputs[7]), .phi_h_b(outputs[8]),
        .phi_r(outputs[9]), .phi_r_b(outputs[10]),
        .phi_d(outputs[11]), .phi_d_b(outputs[12]),
        .phi_c(outputs[13]), .phi_c_b(outputs[14])
    );

    string stimulus_path, edges_path;
    int stimulus, edges, count;
    real moment;
    int index, value;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("edges=%s", edges_path)) begin
            $display("edges_tb: +stimulus= and +edges= are needed");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        edges = $fopen(edges_path, "w");
        if (stimulus == 0 || edges == 0) begin
            $display("edges_tb: cannot open %s or %s", stimulus_path, edges_path);
            $fatal(1);
        end
        $fmonitor(edges, "%.4f %b", $realtime, outputs);

        forever begin
            count = $fscanf(stimulus, "%f %d %d\n", moment, index, value);
            if (count != 3)
                break;
            if (moment < $realtime || index < 0 || index >= INPUTS || value < 0 || value > 1) begin
                $display("edges_tb: bad stimulus line at %f ns", moment);
                $fatal(1);
            end
            #(moment - $realtime);
            case (index)
                0: clk2x = value[0];
                1: rst_n = value[0];
                2: d1 = value[0];
                3: d2 = value[0];
                4: d3 = value[0];
                5: d4 = value[0];
            endcase
        end
        if (!$feof(stimulus)) begin
            $display("edges_tb: unreadable stimulus near %f ns", moment);
            $fatal(1);
        end
        #1;
        $fdisplay(edges, "end %.4f", $realtime);
        $fclose(edges);
        $finish;
    end

endmodule
