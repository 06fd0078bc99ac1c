# times in ns after the rising edge of clk2x. the taps' arrivals are the earliest (ff_cold) and
# latest (ss_hot) edges of the transistor delay line, from its logic_edges bench, rounded outward
set clk_period 250.0
set tap_early {d1 3.5 d2 5.5 d3 7.0 d4 9.0}
set tap_late {d1 8.5 d2 12.5 d3 16.0 d4 20.0}

# each phase must settle within a budget after the last tap that it reads. the budget is under
# the shortest tap delay of the line (1.76 ns at ff_cold), so that the phases keep the order of
# the taps. d0 only feeds the line and gets the transistor block's own delay from the clock to
# d0 (2.89 ns at ss_hot), rounded up
set budget 1.0
set last_tap {phi_az d4 phi_s d3 phi_t d2 phi_h d3 phi_r d3 phi_d d2 phi_c d2}
set settled [dict create d0 3.0]
dict for {phase tap} $last_tap {
  foreach port [list $phase ${phase}_b] {
    dict set settled $port [expr {[dict get $tap_late $tap] + $budget}]
  }
}

create_clock -name clk2x -period $clk_period [get_ports clk2x]
set_clock_uncertainty 0.1 [get_clocks clk2x]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

dict for {port arrival} $tap_early {
  set_input_delay -clock clk2x -min $arrival [get_ports $port]
}
dict for {port arrival} $tap_late {
  set_input_delay -clock clk2x -max $arrival [get_ports $port]
}

# rst_n is released at a falling edge of clk2x, up to a nanosecond late
set_input_delay -clock clk2x -clock_fall -min 0.0 [get_ports rst_n]
set_input_delay -clock clk2x -clock_fall -max 1.0 [get_ports rst_n]

# the outputs are checked at the falling edge, so that paths from rst_n, launched there, get
# a whole period while the tap paths get their budget after the rising edge
dict for {port required} $settled {
  set_output_delay -clock clk2x -clock_fall -max [expr {$clk_period / 2 - $required}] [get_ports $port]
  set_output_delay -clock clk2x -clock_fall -min 0.0 [get_ports $port]
}

set_input_transition 0.5 [all_inputs]
set_load 0.01 [all_outputs]
