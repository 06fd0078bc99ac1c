# Run times

Each figure is the time of one run, single-threaded, from the run folders of one whole `bash .ci/run` on a clean clone (commit ab5d26c) on the 8-core machine. `doc/runtime.py` printed the table from those folders, as the time from a run's command line to the end of its log: ngspice's for the decks, the whole command for the model (its block benches, its transistor pedestal and Icarus), the logic bench and the flow. `signoff/isocash.toml` ran with 8 jobs and `signoff/isocash_core.toml` beside it with 2, so up to ten runs shared the cores and the times are a little above CPU time. Loading the SG13G2 models takes under a second of each run.

| Configuration | Bench | tt | ss_hot | ss_cold | ff_cold | Mismatch samples |
|---|---|---|---|---|---|---|
| isocash | flow | 35 s |  |  |  |  |
| isocash | function | 89 s | 81 s | 102 s | 161 s |  |
| isocash | logic | 2 s |  |  |  |  |
| isocash | loop_copier_cm | 45 s | 45 s | 58 s | 99 s |  |
| isocash | loop_dcfa | 37 s | 35 s | 46 s | 89 s |  |
| isocash | loop_dcfa_cm | 36 s | 36 s | 44 s | 89 s |  |
| isocash | loop_sample | 51 s | 49 s | 58 s | 100 s |  |
| isocash | model | 120 s | 116 s | 154 s | 186 s |  |
| isocash | noise |  | 3 s |  |  |  |
| isocash | pedestal | 126 s | 126 s | 156 s | 199 s | 16 runs, 104 s mean, 1670 s in all |
| isocash | power | 203 s |  |  |  |  |
| isocash | startup | 91 s | 89 s | 113 s | 164 s |  |
| isocash | step | 43 s | 43 s | 56 s | 106 s |  |
| isocash | thd | 387 s | 365 s | 470 s | 512 s |  |
| isocash_core | step | 64 s | 53 s | 66 s | 112 s |  |
| isocash, fault input_opens_first | function | 66 s |  |  |  |  |
| isocash, fault narrow_input_switch | pedestal | 101 s | 99 s | 127 s | 146 s |  |
| isocash, fault sample_before_autozero | logic | 2 s |  |  |  |  |

Sum of the simulation times: 128.6 minutes.

That whole `bash .ci/run` took 21.1 minutes of wall time and 125 minutes of user CPU time (the shell's `time`), within the aim of 30 minutes on 8 cores. Of the main configuration's wall time, its spec check took 15.2 minutes and its three faults 4.2 minutes, most of it the planted narrow input switch, whose build draws and extracts the core again before the pedestal reruns at four corners. The core's configuration spent 24 s on DRC, LVS and extraction and 3.1 minutes on its four step runs beside it. A second `bash .ci/run` on a clean clone of commit 7a85a39, which changed the datasheet's generator, the run-time script and the command benches' shared entry but no circuit or bench, with neither FLOW_HOME nor TERM in its environment, took 23.0 minutes of wall time and 137 minutes of user CPU time and printed the same figures to every digit of `spec/values.csv`. Whole runs of the same benches have varied by about 3 minutes of wall time from run to run on this machine. The mismatch runs of the pedestal (28 minutes of CPU) and the THD bench (29 minutes) are still the longest items, and the model (10 minutes) comes next.

## Changes for the CI time

Each change was kept only where every figure at tt moved by less than 0.005 uA or 0.1 dB. The times are from `signoff sim` at tt, one run at a time, on the schematic core before it was drawn unless said otherwise.

| Change | Effect on the figures at tt | Run time at tt |
|---|---|---|
| tmax of 2 ns on function, pedestal, step, thd and power, whose print step had limited every time step to 0.5 ns | held values moved by less than 5e-5 uA, THD by 0.0005 dB | thd 561 to 451 s, function 105 to 89 s, step 64 to 47 s, power 291 to 263 s |
| one period per level in the pedestal bench, with a sample settled when the input has not changed for 200 ns before its sampling instant | spread moved by 1.4e-6 uA | 250 to 136 s |
| parallel fingers of the extracted core merged into one device each (`layout/merge_fingers.py`) | step error 0.0013 uA on both netlists | step on the extracted core 109 to 54 s |
| both configurations side by side | none | the core's extraction, DRC, LVS and four step runs overlap the main configuration |
| the transient of every deck whose supply ramps from 0 starts from that zero state (uic) in place of the operating-point search, which at ss_cold and ff_cold fails gmin and source stepping and falls back to ngspice's transient op; on the whole extracted circuit | the twelve benches of the rows at tt (pedestal with its 16 mismatch samples) moved by at most 3e-5 uA, 0.003 dB of THD and 0.001 degree | step at ff_cold 160 to 53 s and at ss_cold 112 to 73 s, two runs side by side; tt unchanged |
| ngspice's chgtol, the floor of charge in the time step's truncation error, from 1e-14 to 1e-13 C in the five configurations' [spice] options; on the whole extracted circuit | the twelve benches of the rows at tt (pedestal with its 16 mismatch samples) moved by at most 5.0e-4 uA, 0.0006 dB of THD, 0.018 degree of margin and 0.001 mW; the model's gain ratio by 0.009; THD at ss_hot by 0.002 dB | step at tt 79 to 46 s, six runs side by side; the twelve benches at tt 94 to 63 minutes of user CPU in all, with up to 24 and 8 runs side by side. chgtol of 1e-12 C moved the function row by 0.0068 uA and was not kept. The KLU solver saved 3 to 12% but cannot run .noise, and was not kept |
| the whole circuit's configuration with 12 jobs on 8 cores in place of 8 | none | its three planted faults run side by side with 4 jobs each in place of 2 |
