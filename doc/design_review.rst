Design review
=============

The plan of Isocash was reviewed before design work by readers who had only the requirements and the plan, and the faults below were fixed in the plan. Two further cases came from a second reading of the plan and were checked against the circuit by simulation. Each row names the test or run that covers it, and figures of the final core come from the design that widened the boost transistors NA. The last change after that, Ccm of 1 pF and S5 of 12 um, touches only the copier's common-mode loop. ``cmfb_follow``, the crossings and the whole CI run were run after it, and the other make targets named below before it. Where a test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Loops are measured on the clocked circuit from a current step or a charge kick at a port. .noise runs in static states in which every node has a DC path. Reset is track with the refresh closed.
     - ``loop_sample``, ``loop_copier_cm``, ``loop_dcfa`` and ``loop_dcfa_cm`` measure the four loops on the clocked circuit at every corner. The ``noise`` deck prints X common mode, VCS and the P1 gates of its static track state, and ``cmfb_follow`` prints the same nodes at the end of a track at zero input in the clocked circuit. At ss_hot they are 1.2893, 2.1821 and 1.9794 V in the static state against 1.2929, 2.1857 and 1.9815 V in the transient (``noise`` of the whole CI run and ``make review-cmfb``, extracted core).
   * - R2
     - With N1f mirroring N3f the sample loop is positive and the copier latches. With C3 from dop to VA the DCFA hold loop is positive and the amplifier rails.
     - high
     - The connection table of the architecture, which the netlist follows (N1f on N3r, C1 VA to dip, C3 don to VA, S4A don to dip).
     - ``function`` holds every level with the right sign, and ``loop_dcfa`` fits a decaying hold loop at every corner. A +1 uA step into inp and out of inn raises I(N1f) by 0.99987 uA and lowers I(N1r) by 0.99989 uA (``make review-n1``, schematic, tt).
   * - R3
     - A common-mode input read against the single-ended input gives 20 uA of error for a correct circuit.
     - high
     - The held error of pedestal, step and THD is differential. The function figure compares each output with half the differential input, so common mode that reaches the output counts.
     - ``tests/test_measure.py``: 65/-25 uA held as +-45 uA gives 0, and a record that passes the common mode gives 20 uA.
   * - R4
     - The eighth sample after start-up fell while VDD was still ramping, and the front end charged its 2 pF to 10 V before any switch conducted.
     - high
     - rst_n rises 1 us after VDD is final, the eighth sample after release is scored, and the front end ramps with VDD. Its current folds back once a pin passes 0.3 V beyond either supply, as a real output stage does (R13).
     - ``startup`` bench at every corner, which also prints the extremes of V(inp) and V(inn).
   * - R5
     - S5 and the Ccm refresh at VCS (2.3 to 2.7 V) never conduct as NMOS at ss_cold.
     - high
     - S5, S6 and the refresh are PMOS.
     - ``cmfb_follow`` puts 20 uA of common mode into the inputs and reads VCS and the P1 gates in the next track. The gates move by 0.67 times the step of VCS at ss_cold and 0.62 times at ff_cold, 0.65 at tt and 0.67 at ss_hot, the divider of Ccm against the gates (``make review-cmfb``, extracted core).
   * - R6
     - Step settling at ss_hot took 209 ns with 9 pF on X and VA.
     - high
     - VA under 3.6 pF, tau under 10 ns at ss_hot, 65 degrees as the target, slewing budgeted.
     - ``step`` bench at every corner with the step 197 ns before phi_az falls. VA carries about 4.5 pF, because the DCFA capacitors were enlarged for the noise, and the step settles because the loop transconductance is higher than budgeted. With the step 177.9 and 157.9 ns before the sampling instant the error at ss_hot is 0.0090 and 0.0128 uA (``make review-step``, extracted core).
   * - R7
     - Headroom at ss_hot: N2 goes into triode at +200 uA.
     - high
     - gm1 Avd at least 0.7 mS at ss_hot, headroom checked at ss_hot and ss_cold. The boost transistors NA are 40/1, so that the drop across N1 leaves N2 its margin.
     - ``headroom`` bench over the 17 levels, in track and in hold: N2f and N2r keep 155.9 mV above Vdsat at ss_hot and 134.8 mV at ss_cold, N1 301 and 458 mV, and every other device of the copier and the buffer 340 mV or more (``make review-headroom``, schematic). With the first NA of 20/1, N2 kept 97.8 mV at ss_cold.
   * - R8
     - Noise was underestimated and a kT/C term added to a wideband track .noise counts S4 twice.
     - high
     - k = 2, a 100 ns read window, the budget term by term, no kT/C on top of the track .noise.
     - ``noise`` bench, which prints every term apart and says that its figure is an estimate. ``noise_check`` injects a seeded Gaussian trrandom current of 650 nA rms into dip and din while phi_az is high and compares the variance of 120 held samples with gm_loop squared times the source's spectrum through the AC transfer to the frozen quantity of the track state. At ss_hot the measured over the predicted variance is 0.942 with steps of 2 ns (947.8 against 976.3 nA rms) and 0.953 with steps of 20 ns (1927 against 1974 nA rms), against a limit of 30% and a scatter of the estimate of 13% (``make review-noise``, schematic). The seed is signoff's fixed one.
   * - R9
     - The CI time left out fault reruns, the serial layout chain and the model.
     - medium
     - The CPU table was completed and minutes are set on each bench.
     - ``doc/runtime.md``, from the measured CI run.
   * - R10
     - In reset as first planned, S5 and the refresh tie VCS to vcsref and S6 fixes the P1 gates, so a rise of X lowers both P4 currents and N1 currents and X runs to a rail. A .noise in that state describes no working circuit.
     - high
     - Reset keeps S5 open (phi_c low in reset) and closes the dump switches together with S3 (phi_d high in reset), so vdump sets X. The dump follower is a PMOS follower that sinks without limit, because the NMOS follower first used let the operating point latch with X at the supply. The track .noise opens the dump and lets a bench servo hold the copier's common mode.
     - Every clocked bench starts in reset, and ``function`` scores the first samples after release. The ``noise`` deck uses the servo.
   * - R11
     - Reset release can race clk2x, so hold starts one clk2x period early and the converter reads while S2 is open.
     - high
     - The toggle flip-flop toggles on the rising edge of clk2x, and the benches release rst_n at a falling edge of clk2x, 125 ns from either rising edge.
     - Every clocked bench releases rst_n at the falling edge at 1125 ns. ``reset_window`` sweeps the release about a rising edge of clk2x in steps of 25 ps: recovery 0.30, 0.42, 0.35 and 0.22 ns and removal -0.12, -0.17, -0.15 and -0.10 ns at tt, ss_hot, ss_cold and ff_cold (``make review-reset``, the drawn and extracted clock generator of the last review below).

Review of the first whole circuit
---------------------------------

The first whole circuit was read against the specification and the plan, as netlists, benches and waveforms of its CI run, together with the work planned next. Its cases were checked by scratch runs, and the plan was fixed where it was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The pedestal is a gain error of 0.10% at ss_hot, from the resistance at X against the track-to-hold swing and from the front end's 10 Mohm.
     - high
     - The ``gain_terms`` bench split the error into the front end, the P side, the N side, DCFA and the read window. The largest term was the read window itself: S2 starts to open at about 87% of phi_h's fall, and the mean that ended at the 50% fall counted the current collapse. The read window now ends where phi_h leaves 90% of VDD, so the converter's read must end before phi_h falls. The resistance at X in hold is at least 90 Mohm on each side at ss_hot (``x_resistance``). The front end's 10 Mohm is what remains.
     - ``pedestal`` at every corner on the extracted core (CI). On the schematic the spread is 0.052, 0.073, 0.047 and 0.038 uA at tt, ss_hot, ss_cold and ff_cold (``signoff sim`` of ``pedestal``, ``--schematic --samples 0``). ``make gain-terms`` prints the terms.
   * - R13
     - The start-up bench stalls on the kit's antenna diode at tt and ss_hot, so start-up is unproven at two corners.
     - high
     - The bench's front end has no diode. Its current folds back smoothly once the pin passes 0.3 V beyond either supply, and every bench uses the same front end.
     - ``startup`` at every corner (CI).
   * - R14
     - The sample loop's phase margin rests on a second-order fit of one step, never compared with a loop-gain measurement.
     - medium
     - The loop gain is measured by double injection between X and S1 on a core built from the three blocks (``loop_probe``). The fit proved wrong once the DCFA capacitors were split, so ``loop_sample`` now reads the loop's own current at the gates of the memory pair and takes the loop gain as H/(1 - H) of its closed-loop response.
     - ``make loop-probe`` (schematic): 81.6 degrees at 25.7 MHz at tt and 80.3 degrees at 17.9 MHz at ss_hot. ``loop_sample`` on the same schematic gives 83.7 and 79.5 degrees at 26.4 and 17.3 MHz, and on the extracted core 82.8 and 79.3 degrees (``signoff sim`` of ``loop_sample``).
   * - R15
     - Extraction slows every bench, and CI was already at 26.3 minutes of its 30.
     - medium
     - tmax on the long benches, one period per level (R18), the two configurations side by side, the fingers of the extracted core merged into one device each, and the faults on short rows.
     - ``doc/runtime.md``, from the whole CI run: 18.6 minutes of wall time on 8 cores, 124 minutes of simulation.
   * - R16
     - The noise estimate leaves out the charge frozen across C1 and C2 when S4 opens, about 2.4 dB at ss_hot.
     - high
     - The frozen quantity is v(va,vb) - (1 + Cp/C1) v(dip,din), formed by noiseless controlled sources, with 1 + Cp/C1 from the hold state. C1 and C2 grew to 2.8 pF, and C3 and C4 shrank to 0.9 pF for the hold loop's margin.
     - ``noise`` at ss_hot: 63.16 dB with the corrected term (estimate from .noise, extracted core, ``signoff sim``). The seeded transient of R8 with steps of 20 ns, slow enough for the amplifier to return dip to its level, gives 1927 nA rms where v(va,vb) alone predicts 529 nA and the corrected term 1974 nA.
   * - R17
     - A configuration of kind analog that lists csh_core alone cannot run a deck that instantiates the whole circuit.
     - high
     - The analog configuration lists all four leaf blocks, only csh_core with a layout.
     - ``core_step_settling`` at every corner on the extracted core. signoff still judges that row as met on the schematic only, because the other three blocks have no layout, which stands in ``signoff/pending`` with its figures.
   * - R18
     - With one period per level no sample counts as settled, because the rule asked for the same input as the previous sample, so the pedestal figure fails at every corner.
     - medium
     - A sample is settled when the input has not changed for at least 200 ns before its sampling instant, and the first sample after release never is.
     - The measurement's known-answer tests in ``tests/test_measure.py``.
   * - R19
     - A reset synchroniser would shift the first hold by its latency, so the benches' fixed release would lose the first level of the pedestal and move the step's sample to 450 ns after the step.
     - high
     - No synchroniser. rst_n stays asynchronous, and its release may fall at any phase outside the flip-flop's recovery and removal window.
     - The logic bench (``logic``, CI, row logic_bench) releases rst_n at the falling edge of clk2x and 0.25, 1, 60, 200, 249 and 249.25 ns after a rising edge, with the tap delays of each corner, and checks that the first hold starts at the next rising edge and that the held values are right. The post scripts of ``function``, ``pedestal`` and ``step`` fail when a level has no settled sample or when the step is sampled more than 200 ns after it starts. A transistor run of the whole circuit with rst_n released 1 ns after a rising edge of clk2x (``make review-release``, every block drawn and extracted) sampled its first hold at 1252.8, 1253.8 and 1252.2 ns at tt, ss_hot and ff_cold, as the release at 1125 ns does, with a worst level error of 1.17, 2.40 and 0.22 uA against 4 uA, on the clock generator before the last review. With the clock generator of the last review the run at ff_cold samples its first hold at 1252.2 ns with a worst level error of 1.50 uA at the configuration's chgtol (``signoff sim`` of ``release`` with ``--at release=1001n``); tt and ss_hot were not run again. ``make review-reset`` gives a recovery of 0.30, 0.42, 0.35 and 0.22 ns and a removal of -0.12, -0.17, -0.15 and -0.10 ns at tt, ss_hot, ss_cold and ff_cold on that clock generator, drawn and extracted.
   * - R20
     - The stock flow's platform has only the kit's 1.2 V standard cells, so its slack judges a 1.2 V implementation of the clock logic, and tap inputs are untimed unless constrained.
     - medium
     - The datasheet says what the flow shows, the tap inputs are timed against clk2x with the delay line's extremes, and the transistor clock generator is compared edge by edge with the RTL.
     - ``flow`` (CI, rows flow_violations and the four slack rows) runs the stock flow on ``rtl/clkgen.sv`` with the taps timed between the earliest arrival at ff_cold and the latest at ss_hot, rounded outward. On a ``signoff sim`` of the flow: no violation, setup slack 0.151 and 0.579 ns and hold slack 0.395 and 0.106 ns at the slow and fast corners with a 5% derate, in the kit's 1.2 V cells. ``make logic-edges`` compares every phase edge of the transistor clock generator (schematic with wire loads) with the RTL fed by the transistors' clk2x, rst_n and taps: no difference over 111 edges at tt, and none at ss_hot, ss_cold and ff_cold, with the transistor edges 0.43 to 1.93 ns after the RTL's at tt.

Review of the drawn core
------------------------

The first drawn core was read against the specification and the plan, as layout, extraction, netlists, benches and waveforms. Each case below was fixed in the design or the benches, and the figures come from ``signoff sim`` runs of single benches at single corners with all four blocks drawn and extracted, unless a row says otherwise. The whole CI run named in the README's Results gives the figures at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21
     - The input's common mode became a differential held error on the extracted core: +0.48 uA at zero differential input and +40 uA per side at tt, where the schematic gave nil. Ccm's column sat beside C1 only, so cmt coupled 12.4 fF to dip and 0.06 fF to din.
     - high
     - The capacitor array's right half is its left half mirrored with f and r exchanged, Ccm is split into a column at each end, and the channel under the array orders its tracks pg, cmt, vss, dop, va, dip, din, vb, don. cmt now couples 0.31 and 0.28 fF to dip and din, pg 2.53 and 2.30 fF (``make coupling``, the README's layout section lists the pairs). A remaining error that grew with the differential level times the common mode came from vbp, the P2 cascodes' gate: X floats for about 10 ns between S3 and S2, kicks vbp by up to 0.38 V, and vbp's 10 uA diode let it recover only by the read, through the tail replica's cascode into the buffer's tail. vbp is now fed with 80 uA and decoupled by 1 pF (three attempts in the failures list).
     - Row cm_rejection (project's own, every corner, extracted, ``benches/cm_rejection.sp``), in the clean-clone CI run of commit 37ec2cb: 0.011, 0.032, 0.0078 and 0.0067 uA at tt, ss_hot, ss_cold and ff_cold against 0.05 uA. Its measurement has known-answer tests (``tests/test_cm_rejection.py``).
   * - R22
     - vdump and the pins fell to -0.28 V in hold at -40 uA of common mode per side, because the dump's PMOS follower only sinks and five 10 uA sources fed vdump.
     - high
     - The dump is a push-pull pair of followers, an NMOS follower from VDD with its replica beside the PMOS one. The datasheet's operating range gives the input common-mode range, -40 to +40 uA per side.
     - ``cm_rejection`` prints the pins' and vdump's extremes in the CI run of commit 37ec2cb: pins 0.47 to 2.04 V and vdump 1.14 to 1.32 V at tt, 0.29 to 2.38 V and 1.20 to 1.42 V at ss_hot. function, startup and pedestal stay met (2.40, 2.03 and 0.088 uA at ss_hot in the CI run of commit 37ec2cb).
   * - R23
     - The model's agreement row could not fail, since both curves lose their own mean, and the model's slope was half the transistors' at three corners and a tenth at ff_cold; r_x read -11 Mohm on one side.
     - high
     - The model bench prints model.gain_ratio, the model's straight-line gain error over the transistors', judged by the row model_gain_ratio. r_x is measured with both converters moved together in opposite directions, from two operating points, and printed; the model takes its front-end term from the pins' voltage and its copier term from a static transfer of track and hold at the pedestal's 17 levels, both sides at full size. The front end's resistance (``frontend_r``) and the converter's voltage (``converter_v``) are bench parameters that the model's block bench measures with the transistors. No parameter is fitted to the transistors' pedestal.
     - Row model_gain_ratio (0.75 to 1.25, every corner): 0.88, 0.76, 1.07 and 0.99 at tt, ss_hot, ss_cold and ff_cold in the clean-clone CI run of commit 37ec2cb, after three recorded attempts (failures list). ``make model-frontend`` runs the model and the transistors with the front end at 1 Mohm: -1223 ppm against -1236 ppm at tt (every block extracted, commit 37ec2cb's circuit and benches).
   * - R24
     - The core's configuration was open on a row whose reason began 'tool:', though signoff holds a deck with undrawn blocks to the schematic, as its help says.
     - medium
     - The reason said that the blocks around the core were not drawn. dcfa_amp, bias and clkgen are now drawn, pass DRC and LVS, and every configuration takes all four leaves from their layouts and extractions.
     - core_step_settling on the whole extracted circuit, in the clean-clone CI run of commit 37ec2cb: 0.0042 uA at tt, 0.023 uA at ss_hot, 0.0039 uA at ss_cold and 0.0024 uA at ff_cold against 0.36 uA; ``signoff/isocash_core.toml`` ended SIGNOFF PASS.
   * - R25
     - The start-up bench's 10 uA reference already flowed at VDD = 0, so the bias never started from a dead reference.
     - medium
     - The benches' ``reference_ramp`` scales its 10 uA with VDD, as the front end does.
     - ``startup`` and bias_startup, in the clean-clone CI run of commit 37ec2cb: 0.98 uA at tt and 2.03 uA at ss_hot against 4 uA.
   * - R26
     - The noise estimate gave the correlated-double-sampling weight to every device group, also to the front end and S4, whose noise has no counterpart in hold.
     - medium
     - Only the amplifier, the copier and the bias, the same devices in track and in hold, get the weight. An extracted core's S4 devices are found by their gate net, and the estimate fails when none is found.
     - ``noise``: dynamic_range 63.12 dB at ss_hot against 62 dB (S4 27.9 nA, amplifier 49.0 nA, copier 71.1 nA frozen). Tests in ``tests/test_noise_terms.py``.

Review of the drawn IP
----------------------

The whole IP with every leaf drawn was read again, and new cases were run against it: ngspice's charge tolerance, the clock generator's gaps, the capacitor array's centroids, mismatch over the input's common-mode range, a ripple on the supply and a slower converter. Figures come from the clean-clone CI run named in the README's Results unless a row names another run, every leaf drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R32
     - Runs stopped on too small a time step at a chgtol of 5e-14 or 1e-13 C, naming d3r or vcs, which ngspice names only because they come first in the matrix. Each stop lay at an edge of a delay tap: a slow node overshot the supply and then crossed the threshold of the minimum inverter behind it. Keepers behind the slow stages, tried first, moved the stops to the keeper's snap on tap d1, a loop with a gain above one around the slow node, and a CI run at 1e-13 C lost seven runs there.
     - medium
     - Each slow stage is a transmission gate with its gates on the rails into two MOS capacitors and a wide inverter, with nothing fed back onto the slow node, so no slow ramp reaches a minimum gate. The capacitors hold the slow nodes within 60 mV of the rails against their neighbours' edges, where the taps with keepers let them reach 101 mV. Some 17 to 20 other nodes of the block, the worst a driver's pass-gate node at up to 175 mV, still pass a rail by more than 50 mV through the wiring between columns (failures list).
     - ``make review-chgtol`` runs cm_rejection and the pedestal with their 16 seeds at tt, thd and the release at ff_cold, and the pedestal, step and cm_rejection at ss_hot, at chgtol 1e-14, 5e-14 and 1e-13 C: no run stopped. The pedestal at ss_hot read 0.0125, 0.0113 and 0.0102 uA, 0.0023 uA apart, beyond the comparison's 0.002 uA, and step and cm_rejection at ss_hot moved by less than 0.0002 uA, so CI runs at 5e-14 C, within 0.0012 uA of 1e-14 C. The loop benches, function and thd, which had stopped in CI, ran to the end at every corner in the CI run.
   * - R33
     - The drawn clock generator doubled the pedestal at ss_hot (0.088 uA): phi_h rose 18 ns after phi_t fell, X floated and kicked vbp, and vbp was also the gate of the tail replica's cascode, so the buffer's tail moved with the level.
     - medium
     - phi_h rises 1.4 to 2.8 ns after phi_t falls, and ``clock_gaps`` measures every gap and the order of every edge, phi_c_b and phi_r_b included, with known-answer tests. The tail's replica and its cascode sit in the core beside P3, with the cascode on ncas, a gate of the bias block that X does not reach.
     - ``make review-gaps`` (extracted block with the core's switches as loads): phi_t to phi_h 2.00, 2.83, 2.14 and 1.41 ns at tt, ss_hot, ss_cold and ff_cold, and every other gap at least 1.41 ns. ``make review-vbp``: vbp moves by 16.6, 54.4, 24.5 and 5.1 mV in that gap and by at most 0.15 mV in the read window, against 176 mV before. Pedestal at ss_hot 0.0113 uA against 0.088 uA before (row pedestal_spread, 0.2 uA). ``make logic-edges`` at the four corners: no differing edge of 111. ``make review-reset``: recovery 0.30 to 0.42 ns and removal -0.17 to -0.10 ns.
   * - R34
     - C1 and C2, and C3 and C4, were one column apart, so a linear gradient of the MIM capacitance mismatched each pair.
     - medium
     - Each pair has a row of its own ordered ABBA BAAB, common-centroid in both axes, with Ccm in a column at each end of the array.
     - ``make centroids`` (in CI) computes every matched group's centroid from the drawn GDS and fails when its members lie more than one grid step apart: the 9 groups of the core, 10 of the amplifier and 3 of the bias block coincide. ``make coupling`` (in CI) compares the extracted totals: dip 99.25 fF and din 98.78 fF (0.48% apart), dop 83.52 fF and don 83.24 fF (0.34%), within 1%.
   * - R40
     - Mismatch let the input's common mode into the held value. pg moves with the common mode in track and returns to vbcm in hold, so the J sources' current mismatch turns the change into a differential error.
     - high
     - Not fixed. The kit draws a 3 nm channel-length mismatch whatever the width, so the J sources' current mismatch falls only with a longer channel, and the copier's common-mode loop, which has no gain, cannot drive a pair long enough. Six attempts are in the failures list.
     - Row cm_rejection_mismatch (project's own, 16 fixed seeds at tt, at most 0.2 uA): 0.624 uA at seed 5, 12 of 16 seeds above the limit, on the pending list. Row cm_rejection without mismatch: 0.011, 0.026, 0.025 and 0.0069 uA at tt, ss_hot, ss_cold and ff_cold against 0.05 uA.
   * - R41
     - A converter input a hundred times slower than the bench's lost the pedestal's margin.
     - medium
     - The pin carries no current in track, so in each hold the converter's input capacitance charges to the held current with its own time constant, and the read sees the part still flowing into it, a gain error. The datasheet states the largest time constant, 20 ns.
     - ``make review-converter`` (pedestal at tt and ss_hot, 1 pF to 250 pF behind 200 ohm): at ss_hot 0.010 to 0.013 uA up to 15 ns, 0.057 uA at 20 ns, 0.33 uA at 25 ns and 10.1 uA at 50 ns.
   * - R42
     - A ripple on the supply moved the held value in proportion to the level, because vbtail lagged the supply and the buffer's tail current followed it.
     - high
     - The tail's replica and cascode sit in the core beside P3, fed from the bias block through a sink whose own cascode gate ncas keeps it 0.86 V into saturation at tt, and the bias block's master sink is drawn apart from iref. Nine attempts are in the failures list.
     - Row supply_ripple (project's own, 50 mV at 1.37 MHz scaled to 10 mV, at most 0.05 uA): 0.030 uA at tt and 0.038 uA at ss_hot. ``make review-ripple`` at tt: 0.28, 0.81, 3.0, 5.0 and 6.7 uA/V at 0.1, 0.3, 1.37, 3.3 and 10.3 MHz.
   * - R43
     - The datasheet stated four conditions too broadly or with an earlier circuit's figures: front-end resistance, converter averaging, mismatch under input common mode, and the DCFA table.
     - low
     - Stated as conditions; table rerun.
     - ``make model-frontend``, ``make review-dcfa``.
