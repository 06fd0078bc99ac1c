`timescale 1ns / 100fs

// the clock logic with a behavioural delay line, driving the behavioural model. the design
// runs on a 1 ps grid and this bench on 0.1 ps
module logic_tb;

    parameter real TAP1 = 3.52;
    parameter real TAP2 = 2.58;
    parameter real TAP3 = 2.58;
    parameter real TAP4 = 2.47;

    localparam real PERIOD = 250.0;
    localparam real HIGH = 125.0;

    // the worst recovery and removal of the transistor flip-flop at the four locked corners,
    // rounded up. no release is planned inside this window around a rising edge of clk2x
    localparam real RECOVERY = 0.75;
    localparam real REMOVAL = 0.3;

    localparam real MIN_GAP = 1.0;
    localparam real READ_DELAY = 200.0;
    localparam real TOLERANCE_UA = 2.0;
    localparam real RUN_AFTER_RELEASE = 2300.0;
    localparam real RESET_LENGTH = 300.0;
    localparam int SHOWN = 20;

    logic clk2x = 1'b0;
    logic rst_n = 1'b0;
    logic d0, d1, d2, d3, d4;
    logic phi_az, phi_az_b, phi_s, phi_s_b, phi_t, phi_t_b, phi_h, phi_h_b;
    logic phi_r, phi_r_b, phi_d, phi_d_b, phi_c, phi_c_b;
    real i_inp_ua = 0.0;
    real i_inn_ua = 0.0;
    real i_outp_ua, i_outn_ua;

    clkgen dut (
        .clk2x(clk2x), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .d4(d4), .d0(d0),
        .phi_az(phi_az), .phi_az_b(phi_az_b), .phi_s(phi_s), .phi_s_b(phi_s_b),
        .phi_t(phi_t), .phi_t_b(phi_t_b), .phi_h(phi_h), .phi_h_b(phi_h_b),
        .phi_r(phi_r), .phi_r_b(phi_r_b), .phi_d(phi_d), .phi_d_b(phi_d_b),
        .phi_c(phi_c), .phi_c_b(phi_c_b)
    );

    delay_line #(.TAP1(TAP1), .TAP2(TAP2), .TAP3(TAP3), .TAP4(TAP4)) line (
        .d0(d0), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .d4(d4)
    );

    isocash model (
        .phi_az(phi_az), .phi_s(phi_s), .phi_t(phi_t), .phi_h(phi_h), .phi_r(phi_r),
        .i_inp_ua(i_inp_ua), .i_inn_ua(i_inn_ua), .i_outp_ua(i_outp_ua), .i_outn_ua(i_outn_ua)
    );

    // check bookkeeping
    localparam int KINDS = 16;
    string names[KINDS] = '{"phase_order", "phase_gap", "hold_start", "first_hold", "held_read",
        "held_value", "held_sides", "first_valid_sample", "track_start", "complements", "phi_r",
        "phi_d_c", "overlap", "reset_state", "release_window", "release_state"};
    int checks[KINDS];
    int failures = 0;

    initial foreach (checks[kind]) checks[kind] = 0;

    task automatic check(input bit ok, input string name, input string detail);
        int kind;
        kind = -1;
        foreach (names[index])
            if (names[index] == name)
                kind = index;
        if (kind < 0)
            $fatal(1, "unknown check %s", name);
        checks[kind] = checks[kind] + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("fail %s at %.3f ns: %s", name, $realtime, detail);
        end
    endtask

    function automatic bit near(input real value, input real target, input real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    // clk2x rises at 0 and every 250 ns
    initial forever begin
        clk2x = 1'b1;
        #(HIGH);
        clk2x = 1'b0;
        #(PERIOD - HIGH);
    end

    // a new differential level at every falling edge of clk2x, 40 to 200 ua of either sign,
    // so that a sample taken on the wrong edge, a factor of 2 or a sign shows
    int level_count = 0;
    real level_ua = 0.0;

    always @(negedge clk2x) begin
        level_count = level_count + 1;
        level_ua = 40.0 + ((level_count * 37) % 161);
        if ((level_count * 5) % 3 == 0)
            level_ua = -level_ua;
        i_inp_ua = level_ua / 2.0;
        i_inn_ua = -level_ua / 2.0;
    end

    // reference schedule: after a release the first hold starts on the next rising edge of
    // clk2x and then every 500 ns, until rst_n falls
    int generation = 0;
    real first_hold = -1.0;
    bit running = 1'b0;

    function automatic bit hold_due(input real moment);
        real periods;
        periods = (moment - first_hold) / (2.0 * PERIOD);
        return running && moment >= first_hold - 0.001 && near(periods, $floor(periods + 0.5), 1e-6);
    endfunction

    function automatic int hold_index(input real moment);
        return int'($floor((moment - first_hold) / (2.0 * PERIOD) + 0.5)) + 1;
    endfunction

    // phase order and gaps: (phi_az, phi_s, phi_t, phi_h) walks 1110, 0110, 0010, 0000, 0001,
    // 0000, 0010, 0110, 1110, one phase at a time and at least MIN_GAP apart
    logic [3:0] phases;
    logic [3:0] last_phases = 4'b1110;
    real last_change = -1.0e9;
    bit hold_side = 1'b0;
    assign phases = {phi_az, phi_s, phi_t, phi_h};

    function automatic logic [3:0] next_phases(input logic [3:0] now, input bit into_hold);
        case (now)
            4'b1110: return 4'b0110;
            4'b0110: return into_hold ? 4'b0010 : 4'b1110;
            4'b0010: return into_hold ? 4'b0000 : 4'b0110;
            4'b0000: return into_hold ? 4'b0001 : 4'b0010;
            4'b0001: return 4'b0000;
            default: return 4'bxxxx;
        endcase
    endfunction

    always @(phases) begin
        if (rst_n && running) begin
            check(phases === next_phases(last_phases, hold_side), "phase_order",
                  $sformatf("az s t h went from %b to %b", last_phases, phases));
            check($realtime - last_change >= MIN_GAP, "phase_gap",
                  $sformatf("%.3f ns after the previous phase edge", $realtime - last_change));
            if (phases == 4'b0001)
                hold_side = 1'b0;
            if (phases == 4'b1110)
                hold_side = 1'b1;
        end
        last_phases = phases;
        last_change = $realtime;
    end

    // every fall of phi_az is a due hold, and every due hold has one, exactly at its edge
    real az_fall = -1.0;
    real h_fall = -1.0;

    always @(negedge phi_az) begin
        az_fall = $realtime;
        if (rst_n)
            check(hold_due($realtime), "hold_start", "phi_az falls where no hold is due");
    end

    always @(negedge phi_h) h_fall = $realtime;

    always @(posedge clk2x) begin
        fork
            edge_checks($realtime, generation);
        join_none
    end

    task automatic edge_checks(input real rising, input int owner);
        int index;
        real expected;
        if (!running || !rst_n || rising < first_hold - 0.001)
            return;
        if (hold_due(rising)) begin
            index = hold_index(rising);
            expected = level_ua;
            #(0.5);
            if (owner != generation)
                return;
            check(near(az_fall, rising, 1e-4), "hold_start",
                  $sformatf("hold %0d due at %.3f ns, phi_az last fell at %.3f ns", index, rising, az_fall));
            if (index == 1)
                check(near(az_fall, first_hold, 1e-4), "first_hold",
                      $sformatf("first hold due at %.3f ns", first_hold));
            #(READ_DELAY - 0.5);
            if (owner != generation || index < 2)
                return;
            check(phi_h === 1'b1, "held_read", "phi_h is not high in the read window");
            check(near(i_outp_ua - i_outn_ua, expected, TOLERANCE_UA), "held_value",
                  $sformatf("hold %0d: outp - outn %.3f ua, input %.3f ua at its sampling instant",
                            index, i_outp_ua - i_outn_ua, expected));
            check(near(i_outp_ua, expected / 2.0, TOLERANCE_UA) &&
                  near(i_outn_ua, -expected / 2.0, TOLERANCE_UA), "held_sides",
                  $sformatf("hold %0d: outp %.3f ua, outn %.3f ua for %.3f ua", index,
                            i_outp_ua, i_outn_ua, expected));
            if (index == 2)
                check(near(i_outp_ua - i_outn_ua, expected, TOLERANCE_UA), "first_valid_sample",
                      $sformatf("second hold after the release at %.3f ns", first_hold));
        end else begin
            #(0.5);
            if (owner != generation)
                return;
            check(near(h_fall, rising, 1e-4) && phi_az === 1'b0, "track_start",
                  $sformatf("phi_h last fell at %.3f ns", h_fall));
        end
    endtask

    // gate functions against each other, half a picosecond after every change of an output,
    // which lies off the design's time grid
    always @(phases or phi_az_b or phi_s_b or phi_t_b or phi_h_b or phi_r or phi_r_b or phi_d or
             phi_d_b or phi_c or phi_c_b or d0 or rst_n)
        fork
            relations();
        join_none

    task automatic relations;
        #(0.0005);
        check(phi_az_b === ~phi_az && phi_s_b === ~phi_s && phi_t_b === ~phi_t &&
              phi_h_b === ~phi_h && phi_r_b === ~phi_r && phi_d_b === ~phi_d &&
              phi_c_b === ~phi_c, "complements", "a complement is not the inverse of its phase");
        check(phi_r === (phi_h | ~rst_n), "phi_r", $sformatf("phi_r %b, phi_h %b, rst_n %b",
              phi_r, phi_h, rst_n));
        check(phi_d === (~phi_t | ~rst_n) && phi_c === (phi_t & rst_n), "phi_d_c",
              $sformatf("phi_d %b, phi_c %b, phi_t %b, rst_n %b", phi_d, phi_c, phi_t, rst_n));
        check(!(phi_h && (phi_az || phi_s || phi_t)), "overlap", "phi_h is high with a track phase");
    endtask

    task automatic reset_state(input string name);
        check(d0 === 1'b1 && phi_az === 1'b1 && phi_s === 1'b1 && phi_t === 1'b1 &&
              phi_h === 1'b0 && phi_r === 1'b1 && phi_d === 1'b1 && phi_c === 1'b0, name,
              $sformatf("d0 %b az %b s %b t %b h %b r %b d %b c %b", d0, phi_az, phi_s, phi_t,
                        phi_h, phi_r, phi_d, phi_c));
    endtask

    // release of rst_n at an offset from a rising edge of clk2x, outside the window
    task automatic release_at(input real offset);
        real rising, moment;
        rising = $ceil(($realtime + RESET_LENGTH) / PERIOD) * PERIOD;
        moment = rising + offset;
        check(offset > REMOVAL && offset < PERIOD - RECOVERY, "release_window",
              $sformatf("release %.3f ns after an edge lies in the recovery and removal window", offset));
        #(moment - 1.0 - $realtime);
        reset_state("reset_state");
        #(1.0);
        rst_n = 1'b1;
        first_hold = rising + PERIOD;
        last_phases = phases;
        last_change = -1.0e9;
        hold_side = 1'b1;
        running = 1'b1;
        #(0.5);
        check(d0 === 1'b1 && phi_r === 1'b0 && phi_d === 1'b0 && phi_c === 1'b1 && phi_az === 1'b1,
              "release_state", "the release is not a track without reset");
    endtask

    task automatic assert_reset(input real after);
        #(after);
        rst_n = 1'b0;
        running = 1'b0;
        generation = generation + 1;
        #(0.5);
        reset_state("reset_state");
    endtask

    // releases at the falling edge, just after and just before a rising edge, and between
    real offsets[7] = '{125.0, 1.0, 60.0, 200.0, 249.0, 0.35, 249.2};

    initial begin
        #(1.0);
        reset_state("reset_state");

        // the first release falls at 1125 ns, as in the transistor benches
        #(699.0);
        foreach (offsets[index]) begin
            release_at(offsets[index]);
            assert_reset(RUN_AFTER_RELEASE + 37.0 * index);
        end
        #(PERIOD);

        foreach (checks[kind])
            $display("check %s %0d", names[kind], checks[kind]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
