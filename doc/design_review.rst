Design review
=============

The plan of Isocash was reviewed before design work by readers who had only the requirements and the plan, and the faults below were fixed in the plan. Two further cases came from a second reading of the plan and were checked against the circuit by simulation. Each row names the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - AC and .noise had no operating point: the P1 gates see only Ccm in track, and VA, VB, dip and din see only capacitors in hold. The loops were linearised around a dead circuit, and a reset in track never refreshed Ccm.
     - high
     - Loops are measured on the clocked circuit from a current step at a port. .noise runs in static states in which every node has a DC path. Reset is track with the refresh closed.
     - ``loop_sample`` bench and the fit tests of its post script. The ``noise`` deck prints X common mode, VCS and the P1 gates of its track state. ``loop_copier_cm`` measures the copier's common-mode loop on the clocked circuit. The comparison with the same nodes in a transient, and the benches of the two DCFA loops, are not built yet.
   * - R2
     - With N1f mirroring N3f the sample loop is positive and the copier latches. With C3 from dop to VA the DCFA hold loop is positive and the amplifier rails.
     - high
     - The connection table of the architecture, which the netlist follows (N1f on N3r, C1 VA to dip, C3 don to VA, S4A don to dip).
     - ``function`` holds every level with the right sign. ``loop_sample`` fits a decaying response. The +1 uA step check of I(N1f) and the DCFA loop bench are not built yet.
   * - R3
     - A common-mode input read against the single-ended input gives 20 uA of error for a correct circuit.
     - high
     - The held error of pedestal, step and THD is differential. The function figure compares each output with half the differential input, so common mode that reaches the output counts.
     - ``tests/test_measure.py``: 65/-25 uA held as +-45 uA gives 0, and a record that passes the common mode gives 20 uA.
   * - R4
     - The eighth sample after start-up fell while VDD was still ramping, and the front end charged its 2 pF to 10 V before any switch conducted.
     - high
     - rst_n rises 1 us after VDD is final, the eighth sample after release is scored, and the front end ramps with VDD and is clamped by the kit's diodes.
     - ``startup`` bench at every corner, which also prints the extremes of V(inp) and V(inn).
   * - R5
     - S5 and the Ccm refresh at VCS (2.3 to 2.7 V) never conduct as NMOS at ss_cold.
     - high
     - S5, S6 and the refresh are PMOS.
     - Netlist (``cells/switches.spice``). The transient at ss_cold and ff_cold that shows the P1 gates following VCS is not run yet.
   * - R6
     - Step settling at ss_hot took 209 ns with 9 pF on X and VA.
     - high
     - VA under 3.6 pF, tau under 10 ns at ss_hot, 65 degrees as the target, slewing budgeted.
     - ``step`` bench at every corner with the step 197 ns before phi_az falls. VA now carries about 5 pF, because 3 pF hold capacitors were needed for the noise, and the step still settles because the loop transconductance is higher than budgeted. The variants at 180 and 160 ns are not run yet.
   * - R7
     - Headroom at ss_hot: N2 goes into triode at +200 uA.
     - high
     - gm1 Avd at least 0.7 mS at ss_hot, headroom checked at ss_hot and ss_cold.
     - The operating-point print over the 17 levels is not built yet.
   * - R8
     - Noise was underestimated and a kT/C term added to a wideband track .noise counts S4 twice.
     - high
     - k = 2, a 100 ns read window, the budget term by term, no kT/C on top of the track .noise.
     - ``noise`` bench, which prints every term apart and says that its figure is an estimate. The transient check with a seeded trrandom current is not built yet.
   * - R9
     - The CI time left out fault reruns, the serial layout chain and the model.
     - medium
     - The CPU table was completed and minutes are set on each bench.
     - ``doc/runtime.md``, from the measured CI run.
   * - R10
     - In reset as first planned, S5 and the refresh tie VCS to vcsref and S6 fixes the P1 gates, so a rise of X lowers both P4 currents and N1 currents and X runs to a rail. A .noise in that state describes no working circuit.
     - high
     - Reset keeps S5 open (phi_c low in reset) and closes the dump switches together with S3 (phi_d high in reset), so vdump sets X. The dump follower is a PMOS follower that sinks without limit, because the NMOS follower first used let the operating point latch with X at the supply. The track .noise opens the dump and lets a bench servo set the common-mode input current to hold X at vdump.
     - Every clocked bench starts in reset, and ``function`` scores the first samples after release. The ``noise`` deck uses the servo.
   * - R11
     - Reset release can race clk2x, so hold starts one clk2x period early and the converter reads while S2 is open.
     - high
     - The toggle flip-flop toggles on the rising edge of clk2x, and rst_n must be released at a falling edge of clk2x, 125 ns from either rising edge. Recovery and removal of the flip-flop were found below 0.5 ns at the four corners in block runs of the clock generator outside CI.
     - Every clocked bench releases rst_n at the falling edge at 1125 ns. A committed recovery and removal bench of the clock generator is not built yet.
