# Run times

Each figure is the wall time of one run from the run folders of one whole `bash .ci/run` on a clean clone of commit dcab4df on the 8-core machine, with every leaf block drawn and extracted. `doc/runtime.py` printed the table from those folders, as the time from a run's command line to the end of its log: ngspice's for the decks, the whole command for the model (its block benches, its transistor pedestal and Icarus), the logic bench and the flow. `signoff/isocash.toml` ran with 12 jobs, each of the four analog configurations beside it with two runs at a time, and the tests beside them, so up to 21 processes shared the 8 cores in the first 7 minutes and 14 or more until the last analog configuration ended 19 minutes into the run, and each run's time is about twice its CPU time. Loading the SG13G2 models takes under a second of each run.

| Configuration | Bench | tt | ss_hot | ss_cold | ff_cold | Mismatch samples |
|---|---|---|---|---|---|---|
| isocash | cm_rejection | 85 s | 81 s | 101 s | 109 s | 16 runs, 95 s mean, 1527 s in all |
| isocash | flow | 92 s |  |  |  |  |
| isocash | function | 171 s | 162 s | 167 s | 173 s |  |
| isocash | logic | 3 s |  |  |  |  |
| isocash | loop_copier_cm | 81 s | 82 s | 79 s | 78 s |  |
| isocash | loop_dcfa | 65 s | 73 s | 70 s | 71 s |  |
| isocash | loop_dcfa_cm | 68 s | 65 s | 71 s | 58 s |  |
| isocash | loop_sample | 87 s | 83 s | 87 s | 97 s |  |
| isocash | model | 329 s | 286 s | 361 s | 325 s |  |
| isocash | noise |  | 4 s |  |  |  |
| isocash | pedestal | 245 s | 236 s | 245 s | 258 s | 16 runs, 240 s mean, 3843 s in all |
| isocash | power | 350 s |  |  |  |  |
| isocash | startup | 185 s | 175 s | 186 s | 214 s |  |
| isocash | step | 91 s | 85 s | 83 s | 97 s |  |
| isocash | supply_ripple | 302 s | 302 s |  |  |  |
| isocash | thd | 643 s | 599 s | 598 s | 668 s |  |
| isocash_core | step | 211 s | 105 s | 218 s | 101 s |  |
| isocash_amp | loop_dcfa | 106 s | 201 s | 202 s | 203 s |  |
| isocash_bias | startup | 515 s | 276 s | 386 s | 184 s |  |
| isocash_clkgen | function | 178 s | 349 s | 308 s | 268 s |  |
| isocash, fault input_opens_first | function | 70 s |  |  |  |  |
| isocash, fault narrow_input_switch | pedestal | 108 s | 110 s | 105 s | 121 s |  |
| isocash, fault sample_before_autozero | logic | 2 s |  |  |  |  |

Sum of the simulation times: 315.4 minutes.

That whole `bash .ci/run` took 23.3 minutes of wall time and 172 minutes of user CPU time (the shell's `time`), within the aims of 30 minutes on 8 cores and 200 CPU minutes. Of the main configuration's wall time, its spec check took 20.9 minutes and its three faults 2.1 minutes. The tests took 4.6 minutes beside them. signoff starts the whole circuit's runs in the order of its rows, so the mismatch seeds of cm_rejection, the last row, end the spec check. The configurations ran at a chgtol of 5e-14 C. An earlier clean-clone run of commit c1cfcf0, with other taps in the clock generator and a chgtol of 1e-13 C, took 23.3 minutes and 171 CPU minutes without the rows cm_rejection_mismatch and supply_ripple. The clean-clone run of commit 5d311e9, with the model's clock bench released at 1125 ns, its sweep up to 2 GHz and supply_ripple's row last, took 29.4 minutes and 208 CPU minutes, past the CPU aim, which the changes in the last rows below brought back.

## Changes for the CI time

Each change was kept only where every figure at tt moved by less than 0.005 uA or 0.1 dB. The times are from `signoff sim` at tt, one run at a time, on the schematic core before it was drawn unless said otherwise.

| Change | Effect on the figures at tt | Run time at tt |
|---|---|---|
| tmax of 2 ns on function, pedestal, step, thd and power, whose print step had limited every time step to 0.5 ns | held values moved by less than 5e-5 uA, THD by 0.0005 dB | thd 561 to 451 s, function 105 to 89 s, step 64 to 47 s, power 291 to 263 s |
| one period per level in the pedestal bench, with a sample settled when the input has not changed for 200 ns before its sampling instant | spread moved by 1.4e-6 uA | 250 to 136 s |
| parallel fingers of the extracted core merged into one device each (`layout/merge_fingers.py`) | step error 0.0013 uA on both netlists | step on the extracted core 109 to 54 s |
| both configurations side by side | none | the core's extraction, DRC, LVS and four step runs overlap the main configuration |
| the transient of every deck whose supply ramps from 0 starts from that zero state (uic) in place of the operating-point search, which at ss_cold and ff_cold fails gmin and source stepping and falls back to ngspice's transient op; on the whole extracted circuit | the twelve benches of the rows at tt (pedestal with its 16 mismatch samples) moved by at most 3e-5 uA, 0.003 dB of THD and 0.001 degree | step at ff_cold 160 to 53 s and at ss_cold 112 to 73 s, two runs side by side; tt unchanged |
| ngspice's chgtol, the floor of charge in the time step's truncation error, from 1e-14 to 1e-13 C in the five configurations' [spice] options; on the whole extracted circuit | the twelve benches of the rows at tt (pedestal with its 16 mismatch samples) moved by at most 5.0e-4 uA, 0.0006 dB of THD, 0.018 degree of margin and 0.001 mW; the model's gain ratio by 0.009; THD at ss_hot by 0.002 dB | step at tt 79 to 46 s, six runs side by side; the twelve benches at tt 94 to 63 minutes of user CPU in all, with up to 24 and 8 runs side by side; a whole CI run 32.7 to 24.4 minutes with the change below. The release analysis at ff_cold (`make review-release`) stopped at 2.02 us on too small a time step at d3r, where 1e-14, 3e-14 and 5e-14 C ran it to the end (Design failures). chgtol of 1e-12 C moved the function row by 0.0068 uA. The KLU solver saved 3 to 12% but cannot run .noise |
| chgtol of 5e-14 C in place of 1e-13 C, tried after the release analysis stopped at 1e-13 C | a whole CI run stopped three runs on too small a time step at d3r (pedestal_mismatch seed 14, thd at ff_cold, cm_rejection at tt; Design failures), so 1e-13 C, whose whole run had ended every run, was restored | step at tt 79, 63 and 58 s and the pedestal at ss_cold 177, 127 and 107 s at 1e-14, 5e-14 and 1e-13 C, six runs side by side; the whole run 24.8 minutes and 181 minutes of CPU |
| tmax of 5 or 10 ns in place of 2 ns, at the default chgtol | step at tt moved by 1.3e-5 uA | step at tt 83, 87 and 85 s at 2, 5 and 10 ns: the steps are set by the truncation error at the edges, not by tmax. Not kept |
| the whole circuit's configuration with 12 jobs on 8 cores in place of 8 | none | its three planted faults run side by side with 4 jobs each in place of 2 |
| chgtol of 5e-14 C in place of 1e-13 C, with the clock generator's taps without keepers, because 1e-13 C moved the pedestal at ss_hot by 0.0023 uA against 1e-14 C (`make review-chgtol`, every leaf extracted) | pedestal at ss_hot 0.0102 to 0.0113 uA, against 0.0125 uA at 1e-14 C; step and cm_rejection at ss_hot by less than 0.0001 uA | at ss_hot, three runs side by side: pedestal 94, 109 and 140 s, step 39, 43 and 57 s, cm_rejection 47, 59 and 84 s at 1e-13, 5e-14 and 1e-14 C |
| the model's clock bench released at 125 ns in place of 1125 ns, and its sweep of the response to phi_t from 5 MHz to 1 GHz in 200 steps in place of 2 GHz in 400 | phi_t's excursion the same to 1e-9 of it; track_kick_gain by at most 0.2 ppm at the four corners (the CI run's sweeps, cut in Python) | the clock bench alone at tt 54 to 12 s; the model bench 470 to about 340 s a corner in the whole run |
| supply_ripple's row ahead of the common-mode rows, since signoff starts the whole circuit's runs in the order of its rows and its two runs of about 200 s had ended the spec check | none | the mismatch seeds of cm_rejection, about 100 s each, end it instead |
