# Isocash datasheet

Isocash is a fully differential current sample-and-hold for the readout column of an infrared detector chip, on IHP SG13G2 with 3.3 V sg13_hv MOS and cap_cmim capacitors. It samples a differential current of ±200 uA at 2 MS/s from the detector's front end and returns the held current to the column converter during the hold phase. The held differential value is free of most of the sampling switches' charge, because a differential clock feedthrough attenuation (DCFA) amplifier holds the difference of the buffer inputs while those switches open (Wu, Chen and Cho, "Precise CMOS Current Sample/Hold Circuits Using Differential Clock Feedthrough Attenuation Techniques", Sections II and III). The only supply is VDD, and the bias is derived from one 10 uA reference current.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | current in | Differential input from the front end, positive into the pin. Full scale is ±200 uA differential, that is ±100 uA on each side. The pins sit near 1.2 V. The input's common mode does not reach the output |
| outp, outn | current in | Held output to the converter, positive into the pin. During hold each pin carries ±i_d/2 of the input sampled last. The converter must hold each pin near 1.2 V |
| clk2x | in | 4 MHz clock, 0 to VDD, any duty cycle. Track and hold each last one period of clk2x |
| rst_n | in | Asynchronous reset, active low. See Reset |
| iref | current in | 10 uA reference current, sourced from VDD into the pin |
| vdd, vss | supply | 3.0 to 3.6 V |

## Operation and timing

A toggle flip-flop divides clk2x by two. Track starts and ends at rising edges of clk2x, so track and hold are each 250 ns at 4 MHz whatever the duty cycle. The phases are gate functions of the track signal and the taps of a delay line, so their order is the same at every corner and only the gaps move.

| Phase | Switches | High in | Order |
|---|---|---|---|
| phi_az | S4A, S4B (DCFA auto-zero) | track | falls first, rises last |
| phi_s | S1A, S1B (sampling) | track | falls after phi_az |
| phi_t | S3A, S3B (input) | track | falls after phi_s |
| phi_c | S5 (Ccm to VCS) | track, not in reset | with phi_t |
| phi_d | input dump to vdump | hold and reset | rises just before phi_t falls, so the front end's pin is never left open |
| phi_h | S2A, S2B (output) | hold | rises after phi_t falls, falls first |
| phi_r | S6 (P1 gates to vbcm), Ccm refresh | hold and reset | a copy of phi_h with its own driver |

The sampling instant is the opening of S4, where phi_az falls, 2.5 ns after the rising edge of clk2x that ends track at tt (1.7 ns at ff_cold to 3.5 ns at ss_hot; the benches' samples fall near 1253 ns and every 500 ns after it). phi_h rises 11.1 ns after that edge at tt (7.9 ns at ff_cold to 15.8 ns at ss_hot) and falls 2.9 ns after the edge that ends hold (2.1 to 4.0 ns). These are the 50% crossings after the midpoint of the clock source's edge in the function bench, every block drawn and extracted. The held value is valid in the last 100 ns of hold, which must end before phi_h leaves 90% of VDD at the next rising edge of clk2x. The converter's read window is therefore the 100 ns before that rising edge, less the phase delay.

The gaps below were measured on the drawn clock generator, from its extraction, with the core's switches as its loads (`make review-gaps`, `clock_gaps` at the four corners). A gap runs from the falling phase crossing 10% of VDD to the next phase leaving 90% of VDD (10% when it rises).

| Gap (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| phi_az to phi_s | 3.28 | 4.64 | 3.28 | 2.28 |
| phi_s to phi_t | 2.27 | 3.23 | 2.42 | 1.60 |
| phi_t to phi_h | 2.00 | 2.83 | 2.14 | 1.41 |
| phi_h to phi_t | 6.11 | 8.86 | 6.59 | 4.21 |
| phi_c_b to phi_r_b, into hold | 2.19 | 3.11 | 2.34 | 1.55 |
| phi_r_b to phi_c_b, into track | 6.22 | 8.93 | 6.66 | 4.34 |
| Slowest phase edge, 10% to 90% | 0.50 | 0.68 | 0.52 | 0.38 |
| Mean supply current of the block (uA) | 22.7 | 18.9 | 18.0 | 27.2 |

Each delay tap is two RC stages in series, each a transmission gate with its gates on the rails into two MOS capacitors and a wide inverter, so every edge passes one slow rise and one slow fall. Nothing feeds back onto a slow node, because a keeper's snap there stopped ngspice on too small a time step. The first tap is twice as slow, for the phi_az to phi_s gap. The order of the phases is the same at every corner, rising edges included. phi_d leaves its rail 0.29 to 0.55 ns before phi_t has fallen to 10% of VDD, and phi_t 0.25 to 0.43 ns before phi_d has, so the front end's pin is never left open.

## Reset

rst_n is an asynchronous reset. While it is low the circuit is held in track with the refresh closed (phi_r high with phi_t), a static state in which every node has a DC path, so the circuit biases itself. rst_n may be released at any phase of clk2x except within the toggle flip-flop's recovery and removal window about a rising edge of clk2x. The first hold then starts at the next rising edge of clk2x, and the held values are valid from the second hold on. There is no reset synchroniser, because its latency would move the first hold by a clock period and the column's sequencer would have to know it.

| Corner | Recovery (ns) | Removal (ns) |
|---|---|---|
| tt | 0.30 | -0.12 |
| ss_hot | 0.42 | -0.17 |
| ss_cold | 0.35 | -0.15 |
| ff_cold | 0.22 | -0.10 |

Recovery is the least time from the release of rst_n to the next rising edge of clk2x for that edge to start the first hold. Removal is the least time from a rising edge to the release for that edge to be ignored, so a negative removal means that a release shortly before the edge is already ignored by it. A release within the window may start the first hold at either edge. The figures come from `make review-reset` (`reset_window`, the drawn and extracted clock generator with the core's switches as loads, release swept in steps of 25 ps). A transistor run of the whole circuit with the release 1 ns after a rising edge of clk2x (`signoff sim` of `release` at ff_cold with `--at release=1001n`, every block drawn and extracted) sampled its first hold at 1252.2 ns, as the release at the falling edge does, and every level was within 1.50 uA of its input (limit 4 uA). The same run at tt and ss_hot sampled its first hold at 1252.8 and 1253.8 ns on the circuit of commit 37ec2cb, whose clock generator had other taps, and was not repeated.

Asserting rst_n during hold ends the hold at once and drops its sample. Because reset forces the taps high together with the track signal, phi_h falls and phi_t rises within a few hundred picoseconds of each other, phi_h crossing 50% of VDD 0.22 ns before phi_t at tt (0.14 ns at ff_cold to 0.35 ns at ss_hot; `logic_edges`, every block drawn and extracted, rst_n asserted at 1800 ns). S3 and S2 may conduct together briefly near their thresholds, and the converter should ignore that period.

## Operating range

| Quantity | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| Differential input | ±200 uA full scale |
| Input common mode | -40 to +40 uA on each pin beside the differential input. Over it the differential held error moves by at most 0.05 uA without mismatch (row cm_rejection), and by up to 0.624 uA at tt over 16 fixed mismatch seeds, 12 of them above 0.2 uA (row cm_rejection_mismatch, missed and on the pending list; CI run named under Figures) |
| Input pins | front end of at least 10 Mohm and 2 pF, as benched, whose compliance ends 0.3 V beyond either supply. The pedestal spread row holds at 10 Mohm and fails its limit with a front end of 1 Mohm: 0.446 uA at tt against 0.2 uA (`make model-frontend` on commit ebfca24, every block drawn and extracted). The pins' voltage moves by 1.23 mV per uA of input in that run, so the front end's resistance takes a share of the input that grows with the level. More capacitance slows the sample loop |
| Output pins | converter input at 1.2 V through 200 ohm and 1 pF, as benched. Its time constant, the sense resistance times the input capacitance, may be at most 20 ns (see Converter load). The dynamic range row holds for a converter that averages each pin's current over the 100 ns read window, a noise bandwidth of 5 MHz, which is how the noise bench weights the hold phase's noise (noise_read_ua under Behavioural model). A converter with a wider noise bandwidth, or one that takes the current at an instant, sees more of the hold phase's noise; the row is not claimed for it, and no run of the project has measured that case |
| Clock | clk2x at 4 MHz, 0 to VDD, edges of 1 ns through 100 ohm in the benches |
| Reference | 10 uA into iref |

## Supply current

The whole circuit takes 3.18 mW from a 3.3 V supply at tt, that is 0.96 mA, with the 10 uA reference included and the THD bench's input (`power`, whole circuit on the extracted layouts, mean over two input periods, in the CI run named under Figures). The copier's J sources carry 2 x 160 uA and the buffer's tail 160 uA by design. The bias block feeds vbp, the J sources' cascode gate, with 80 uA, the tail's replica in the core with 40 uA and ncas with 10 uA, and the clock generator draws about 23 uA at tt (`make review-gaps`). The rest goes to the DCFA amplifier and the dump node.

## Figures

Each row holds at every corner named in it: tt (typical, 3.3 V, 27 C), ss_hot (slow, 3.0 V, 85 C, worst-case passives), ss_cold (slow, 3.0 V, -40 C, worst-case passives) and ff_cold (fast, 3.6 V, -40 C, best-case passives). Rows from transistors run the whole circuit in ngspice, with all four blocks drawn and extracted and the estimated wires between them. The mismatch row runs 16 fixed seeds at tt. The dynamic range is an estimate from .noise in static states, because ngspice has no periodic noise analysis, and it weights the hold phase's noise by the 100 ns mean of a converter that averages over the read window (Operating range).

<!-- figures: generated by doc/datasheet.py (make datasheet) -->
Every figure below comes from one `bash .ci/run` on a clean clone of commit c866d7d (23.3 minutes and 172 minutes of CPU on 8 cores), in ngspice 45, Icarus Verilog 13 and the stock OpenROAD flow. The table is written by `doc/datasheet.py` (`make datasheet`) from the run's `spec/values.csv` and `spec/table.md`. The logic's and the flow's rows run once, whatever the corner, and stand under tt. The flow times the 1.2 V cells' own slow and fast libraries.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Worst held error over DC levels and a common-mode step, whole circuit, typical | ≤ 4 | uA | 0.29 |  |  |  | extracted layouts | met |
| Worst held error over DC levels and a common-mode step, whole circuit | ≤ 4 | uA | 0.29 | 1.4 | 0.6 | 1.5 | extracted layouts | met |
| Pedestal spread over 17 DC levels, before trim (extracted core) | ≤ 0.2 | uA | 0.011 | 0.011 | 0.044 | 0.014 | extracted layouts | met |
| Worst seed's pedestal spread, fixed-seed mismatch, typical | ≤ 0.4 | uA | 0.017 (worst of 16) |  |  |  | extracted layouts | met |
| Held error 200 ns after a -180 to +180 uA step (extracted core) | ≤ 0.36 | uA | 0.0035 | 0.0094 | 0.0037 | 0.0015 | extracted layouts | met |
| THD, coherent sine at 0.8 of full scale, 7 cycles in 64 samples | ≤ -60 | dBc | -72.37 | -68.50 | -72.23 | -75.58 | extracted layouts | met |
| THD stretch goal | ≤ -66 | dBc | -72.37 | -68.50 | -72.23 | -75.58 | extracted layouts | met (stretch) |
| Phase margin of the sample-phase loop (differential mode) | ≥ 50 | deg | 83.38 | 80.19 | 83.84 | 82.21 | extracted layouts | met |
| Phase margin of the DCFA loop in hold (differential mode) | ≥ 50 | deg | 72.54 | 73.52 | 72.83 | 71.39 | extracted layouts | met |
| Phase margin of the DCFA amplifier's common-mode feedback | ≥ 50 | deg | 69.68 | 71.51 | 70.44 | 67.16 | extracted layouts | met |
| Phase margin of the copier's common-mode feedback in sample | ≥ 50 | deg | 67.39 | 67.16 | 67.24 | 68.59 | extracted layouts | met |
| Held error of the eighth sample after the supply ramp, whole circuit | ≤ 4 | uA | 0.25 | 1.1 | 0.43 | 1.48 | extracted layouts | met |
| Dynamic range, estimate from .noise with the sampled kT/C | ≥ 62 | dB |  | 62.89 |  |  | extracted layouts | met |
| Dynamic range stretch goal | ≥ 68 | dB |  | 62.89 |  |  | extracted layouts | missed (stretch) |
| Supply power, whole circuit, from a transient | ≤ 5.5 | mW | 3.18 |  |  |  | extracted layouts | met |
| Largest gap between the model's and the transistors' pedestal curves | ≤ 0.05 | uA | 0.0033 | 0.0035 | 0.0042 | 0.0041 | model, against its own transistor pedestal on the extracted layouts | met |
| Model SNDR over a 4096-sample record (stretch) | printed | dB | 60.25 | 60.88 | 60.89 | 59.67 | model | measured (stretch) |
| Failed checks of the clock logic's bench around the model | ≤ 0 |  | 0 |  |  |  | RTL and model in Icarus | met |
| Unknown outputs after reset | ≤ 0 |  | 0 |  |  |  | RTL and model in Icarus | met |
| Routing, DRC and antenna violations of the clock logic's flow | ≤ 0 |  | 0 |  |  |  | stock flow in the kit's 1.2 V cells | met |
| Setup slack at the slow corner, 5% derate | ≥ 0 | ns | 0.15 |  |  |  | stock flow in the kit's 1.2 V cells | met |
| Hold slack at the slow corner, 5% derate | ≥ 0 | ns | 0.4 |  |  |  | stock flow in the kit's 1.2 V cells | met |
| Setup slack at the fast corner, 5% derate | ≥ 0 | ns | 0.58 |  |  |  | stock flow in the kit's 1.2 V cells | met |
| Hold slack at the fast corner, 5% derate | ≥ 0 | ns | 0.11 |  |  |  | stock flow in the kit's 1.2 V cells | met |
| Largest change of the differential held error at -180, 0 and +180 uA for 10 mV of sine ripple at 1.37 MHz on the supply pin | ≤ 0.05 | uA | 0.03 | 0.038 |  |  | extracted layouts | met |
| Largest change of the differential held error over -40 to +40 uA of input common mode per side, at -180, 0 and +180 uA differential, every corner | ≤ 0.05 | uA | 0.011 | 0.026 | 0.025 | 0.0069 | extracted layouts | met |
| Largest change of the differential held error over -40 to +40 uA of input common mode per side, worst of the 16 fixed mismatch seeds, typical | ≤ 0.2 | uA | 0.62 (worst of 16) |  |  |  | extracted layouts | missed |
| The model's straight-line gain error over the transistors', from the pedestal's 17 levels, every corner | ≥ 0.75 and ≤ 1.25 |  | 0.88 | 0.59 | 0.84 | 0.98 | model, against its own transistor pedestal on the extracted layouts | missed |
| Step from -180 to +180 uA, error of the held value 200 ns after the step, extracted core, every corner | ≤ 0.36 | uA | 0.0035 | 0.0094 | 0.0037 | 0.0015 | extracted layouts | met |
| Phase margin of the DCFA hold loop, drawn amplifier, every corner | ≥ 50 | deg | 72.54 | 73.52 | 72.83 | 71.39 | extracted layouts | met |
| Held error of the eighth sample after the supply ramp, drawn bias, every corner | ≤ 4 | uA | 0.25 | 1.1 | 0.43 | 1.48 | extracted layouts | met |
| Worst held error over DC levels and a common-mode step, drawn clock generator, every corner | ≤ 4 | uA | 0.29 | 1.4 | 0.6 | 1.5 | extracted layouts | met |
<!-- end of figures -->

## Clock feedthrough attenuation

The effect of DCFA is measured by running the pedestal levels twice: once as built, and once with the core's phi_az port tied to VDD, so that S4A and S4B stay closed through hold and the amplifier only holds the far plates of C1 to C4 at its auto-zero level. The second run is an analysis state, not an operating mode. The figure is the spread of the held error over the 17 levels from -200 to +200 uA, as in the pedestal row (`make review-dcfa` on commit ebfca24, whole circuit with every block drawn and extracted).

| Corner | DCFA working (uA) | S4 held closed (uA) | Ratio |
|---|---|---|---|
| tt | 0.0114 | 0.1146 | 10.1 |
| ss_hot | 0.0113 | 0.1218 | 10.8 |
| ss_cold | 0.0444 | 0.0919 | 2.1 |
| ff_cold | 0.0138 | 0.1310 | 9.5 |

The column "DCFA working" is the pedestal deck itself and equals the pedestal row under Figures. Wu, Chen and Cho give ±0.23 uA with DCFA and ±4.5 uA without it for the same circuit over -550 to 550 uA (Table I), a ratio of about 20. The ratio here is not the attenuation of the switch charge alone, because with DCFA working what remains is the sum of the gain terms under Behavioural model, some of opposite sign. At ss_cold most of it is track_kick_gain (131.8 ppm of the transistors' 127 ppm under Behavioural model), phi_t's excursion above VDD before S4 opens. That error is already in the sample when S4 opens, and DCFA acts only on charge that arrives after S4 has opened, so the ratio there is 2.1.

## Supply rejection

VDD steps by +100 mV in 10 ns in the middle of a track and returns 5 us later, with a constant input (`make review-supply`, whole circuit on the extracted layouts, inputs of +100 and 0 uA, run on the circuit and benches of commit 37ec2cb). The held differential error and the output common mode, (I_outp + I_outn)/2, are compared in the samples before and after each step. The figures at +100 uA are below, and those at 0 uA are nearly the same.

| Figure | tt | ss_hot |
|---|---|---|
| Held differential error, steady shift (uA/V) | +0.011 | +0.006 |
| Held differential error, largest deviation (uA) | ±0.003 | ±0.007 |
| Output common mode, steady shift (uA/V) | +1.36 | +2.06 |
| Output common mode, largest deviation (uA) | -2.17 and +2.43 | -4.11 and +4.50 |
| Samples outside 0.1 uA of the new level | none (differential), 1 (common mode) | none (differential), 2 (common mode) |

No held differential sample leaves 0.1 uA of its level. The common mode of the output settles at a level 0.14 to 0.21 uA away while the supply is 100 mV higher. Before vbp was fed with 80 uA and decoupled by 1 pF to VDD, with only the core drawn, the held differential error deviated by ±0.40 uA at tt and ±0.31 uA at ss_hot.

A sine ripple on the IP's own supply pin, with the front end, the reference, the clock source and the converter on a clean supply, moves the held differential error in proportion to the level, most at ±180 uA. The `supply_ripple` bench holds -180, 0 and +180 uA with 50 mV of ripple and without it, and the row supply_ripple takes the largest change of the held error, scaled to 10 mV, at 1.37 MHz, a frequency not coherent with the clock: 0.030 uA at tt and 0.038 uA at ss_hot against 0.05 uA (figures under Figures). The curve below is the same change per volt of ripple against the ripple's frequency at tt (`make review-ripple`, every block drawn and extracted, at a chgtol of 1e-13 C; eight ripple periods for each level, 24 at 100 kHz).

| Ripple frequency | 100 kHz | 300 kHz | 1.37 MHz | 3.3 MHz | 10.3 MHz |
|---|---|---|---|---|---|
| Held error per volt of ripple, tt (uA/V) | 0.28 | 0.81 | 3.0 | 5.0 | 6.7 |

![Supply rejection](supply_rejection.png)

The held error follows the change of the supply between the sampling instant and the read, about 150 ns later, through the buffer's tail current (P3's output conductance against the held vcs, and the bias lines' coupling). That change grows with frequency up to about 3 MHz, where the interval is half the ripple's period, and grows more slowly above. Above about 3 MHz, 10 mV of ripple moves the held error by more than 0.05 uA.

## Converter load

The output pin carries no current in track, so at the start of each hold the converter's input capacitance charges to the held current through the converter's sense resistance, and the current still flowing into it at the read is an error proportional to the level. `make review-converter` runs the pedestal with the converter's input capacitance from 1 pF to 250 pF behind its 200 ohm, time constants of 0.2 to 50 ns, every block drawn and extracted, at a chgtol of 1e-13 C.

| Time constant (ns) | 0.2 | 1 | 5 | 10 | 15 | 20 | 25 | 30 | 50 |
|---|---|---|---|---|---|---|---|---|---|
| Pedestal spread, tt (uA) | 0.011 | 0.012 | 0.012 | 0.012 | 0.0095 | 0.049 | 0.30 | 0.93 | 9.6 |
| Pedestal spread, ss_hot (uA) | 0.010 | 0.012 | 0.013 | 0.013 | 0.0097 | 0.057 | 0.33 | 1.02 | 10.1 |

![Converter load](converter_load.png)

The pedestal stays within 0.1 uA at ss_hot up to a time constant of 20 ns, the largest that the converter's input may have. The read window opens about 140 ns after phi_h rises, and the error falls as the exponential of that time over the time constant, so it rises steeply beyond 20 ns.

## Behavioural model

`model/isocash.sv` is a real-number SystemVerilog model of the whole IP for Icarus Verilog, with the same phases as inputs and the pin currents as real ports in uA. While phi_s is high the sample loop follows the differential input as a second-order system with its time constant and damping and a slew limit. At the opening of S4 the held value is that loop current times one plus the gain error, plus the offset and a seeded frozen noise, and the read window adds its own noise. Each output carries half the held value during hold, so the input's common mode does not reach it. The gain error is the sum of five terms:

| Term | Equation |
|---|---|
| the copier's own error from track to hold | hold_gain |
| front end | -swing_pin_v_per_ua / r_frontend_ohm |
| charge of S1 after DCFA | gm_loop_s x q_s1_c_per_ua / (c_va_f x dcfa_attenuation) |
| X's move from track to the read, coupled onto dip and din | x_coupling_gain |
| phi_t's excursion above its rail before S4 opens, through S3 and the sample loop | track_kick_gain |

The `model` bench measures every parameter at the same corner in static track and hold states of the whole circuit (`benches/model_blocks.sp`, every block extracted) and in the noise bench, runs the model over the 17 pedestal levels and over a coherent sine of 4096 samples (449 cycles at 0.8 of full scale), and runs its own transistor pedestal. The front end's and the copier's terms come from a static transfer: at each of the 17 levels the track state's operating point and then the hold state's with VA, VB, dip and din kept, which gives the pins' voltage and the held current. swing_pin_v_per_ua is the straight line of the pins' voltage, and hold_gain the straight line of the held error once the front end's loss, the pins' voltage over r_frontend_ohm, is taken out. x_coupling_gain is the straight line of the held current's transconductance times x_coupling times X's move at each level. track_kick_gain takes phi_t's excursion in the 100 ns before phi_az falls from a run of the clock generator alone (`benches/model_clock.sp`, loaded by the core's switches) and the track state's response of (va - vb) - (dip - din) to phi_t at each level, and is the straight line of the held current's transconductance times what C1 keeps at the opening of S4. No parameter is fitted to the transistors' pedestal. The offset is zero, because no block bench measures one, and both curves have their own offset removed before they are compared. The slew limit is the loop's second pole times the copier's class-A range, not a measurement. The front end's resistance is a bench parameter (`frontend_r`) that the block bench measures as r_frontend_ohm, and `make model-frontend` runs the model and the transistors with it at 1 Mohm: on commit ebfca24 at tt the transistors' straight-line gain error is -1076 ppm against the model's -1081 ppm (every block drawn and extracted; the pedestal spread of that run is under Operating range).

The parameters and figures below come from the `model` bench of the run named under Figures (block benches and transistor pedestal on the extracted layouts, model in Icarus).

<!-- model: generated by doc/datasheet.py (make datasheet) -->
| Parameter or figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| hold_gain, the copier's own error (ppm) | -5.0 | -11.1 | -5.7 | -3.1 |
| swing_pin_v_per_ua (mV/uA) | 1.23 | 1.68 | 1.18 | 0.97 |
| r_frontend_ohm (Mohm) | 10 | 10 | 10 | 10 |
| gm_loop_s (mS) | 1.12 | 0.97 | 1.25 | 1.31 |
| tau_loop_s (ns), zeta_loop | 2.08, 1.40 | 3.56, 1.27 | 1.91, 1.56 | 1.80, 1.13 |
| DCFA amplifier's gain (dB) | 80.3 | 78.4 | 80.1 | 82.2 |
| dcfa_attenuation, settled | 1530 | 1730 | 1646 | 1249 |
| x_coupling, va - vb over xf - xr in hold (ppm) | -75.3 | -68.7 | -68.7 | -83.4 |
| x_coupling_gain, the coupling of x onto dip and din (ppm) | 102.2 | 101.1 | 98.6 | 109.7 |
| phi_t's excursion above its rail before S4 opens (mV) | 9.0 | 12.5 | 10.2 | 6.5 |
| track_kick_gain, phi_t's excursion through S3 (ppm) | 53.2 | 95.1 | 131.8 | 26.3 |
| noise_frozen_ua, noise_read_ua (nA rms) | 101.9, 38.7 | 93.2, 39.9 | 94.3, 36.9 | 110.7, 36.4 |
| Model's straight-line gain error (ppm) | 28 | 18 | 107 | 38 |
| Transistors' straight-line gain error (ppm) | 32 | 31 | 127 | 38 |
| Static transfer's straight-line gain error (ppm) | -128 | -179 | -124 | -100 |
| model.gain_ratio | 0.88 | 0.59 | 0.84 | 0.98 |
| Model's pedestal spread (uA) | 0.011 | 0.007 | 0.043 | 0.015 |
| Transistors' pedestal spread (uA) | 0.011 | 0.011 | 0.044 | 0.014 |
| model.agreement_ua | 0.003 | 0.003 | 0.004 | 0.004 |
| r_x from two operating points, printed only (Mohm) | 228 | 166 | 196 | 249 |
| swing_x from track to the read, printed only (mV/uA) | -1.38 | -1.73 | -1.31 | -1.13 |
| model.sndr_db | 60.2 | 60.9 | 60.9 | 59.7 |
<!-- end of model -->

The row model_gain_ratio holds the model's straight-line gain error within 0.75 to 1.25 of the transistors' at every corner. It is met at tt, ss_cold and ff_cold and missed at ss_hot, where two terms that no block bench measures, the read window's and the shift of the common mode of VA and VB from track to the read, no longer cancel (signoff/pending and Design failures). The transistors' curve bends at the ends of the range at ss_hot, which the model's straight gain does not follow. The resistance at X from two operating points of the hold state, both sides moved together, is printed as r_x; it is not a term of the model, because from 1 Hz to 1 MHz the same drive reads a negative resistance of about 20 Mohm through X's wiring to VA and VB and the DCFA loop, which the transistors' transient does not show. The model serves the long records that CI cannot afford in ngspice (SNDR over 4096 samples). The SNDR is set by the frozen and read noise of the noise bench, because the model's distortion is nil.

## Clock logic

The clock generator's logic is also written in synthesisable SystemVerilog (`rtl/clkgen.sv`): the toggle flip-flop with its asynchronous reset and the phase gates, with the delay line's taps as inputs. A testbench in Icarus Verilog (`tb/`) drives the behavioural model with it, checks the order and gaps of the phases, the first hold after releases of rst_n at seven phases of clk2x, and the held values, and a reset test fails on any unknown output (rows logic_bench and logic_reset). The transistor clock generator implements the same gates. `make logic-edges` compares its phase edges with those of the RTL fed by the transistors' clk2x, rst_n and taps, and finds no difference over 111 edges at tt, ss_hot, ss_cold and ff_cold (`logic_edges`, the drawn and extracted clock generator in the whole extracted circuit), with the RTL's tap delays taken from the transistor taps.

The kit's stock OpenROAD flow takes the RTL to a routed layout in the kit's 1.2 V standard cells, at their slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate, with the tap inputs timed between the earliest and latest arrivals of the transistor delay line (`flow`, rows flow_violations and the four slack rows). This shows that the logic is synthesisable and closes timing in the kit's cells. It says nothing about the IP's own clock generator, which is built of 3.3 V gates and is judged by its transistor benches and by the edge comparison.

## Plots

Each plot below is drawn by `doc/plots.py` (`make plots`) from the run folders of the run named under Figures, and the layout pictures by `layout/picture.py` (`make picture`) from the drawn blocks. The supply-rejection and converter-load curves above are drawn by `make plots-sweeps` from the review runs named beside them.

![Pedestal](pedestal.png)

The held error less its mean over the 17 levels, at each corner, whole circuit on the extracted layouts (`pedestal`). The shaded band is the specification's 0.2 uA of spread.

![Step](step_ss_hot.png)

The -180 to +180 uA step at ss_hot, the slowest corner, whole circuit on the extracted layouts (`step`). The output is cut to the signal range, because each pin charges through S2 as a hold starts, in a spike of several hundred uA that ends long before the read window.

![THD](thd_ss_hot.png)

The spectrum of the 64 held values of the 0.8 full-scale sine at ss_hot, the worst corner for THD, whole circuit on the extracted layouts (`thd`). Harmonics 2 to 9 are labelled where they fold into the record.

![Model](model.png)

The model's pedestal curve against its own transistor pedestal at each corner, each with its own mean removed (`model`, extracted layouts).

| csh_core | dcfa_amp | bias | clkgen |
|---|---|---|---|
| ![csh_core](layout_csh_core.png) | ![dcfa_amp](layout_dcfa_amp.png) | ![bias](layout_bias.png) | ![clkgen](layout_clkgen.png) |

The four drawn blocks (`make layout`): csh_core 147.7 x 171.5 um (25,333 um2), dcfa_amp 132.4 x 85.0 um (11,256 um2), bias 174.3 x 126.8 um (22,096 um2) and clkgen 102.4 x 109.6 um (11,223 um2), 69,908 um2 in all before the blocks are placed together (CELL.area_um2 of the analog configurations' LVS).
