# Run times

Each figure is the time of one ngspice run, single-threaded, from the run folders of one whole `bash .ci/run` on a clean clone (commit dd38af1) on the 8-core machine. `doc/runtime.py` printed the table from those folders, as the time from ngspice's command line to the end of its log. `signoff/isocash.toml` ran with 8 jobs and `signoff/isocash_core.toml` beside it with 2, so up to ten runs shared the cores and the times are a little above CPU time. Loading the SG13G2 models takes under a second of each run.

| Configuration | Bench | tt | ss_hot | ss_cold | ff_cold | Mismatch samples |
|---|---|---|---|---|---|---|
| isocash | function | 96 s | 99 s | 129 s | 171 s |  |
| isocash | loop_copier_cm | 51 s | 50 s | 64 s | 128 s |  |
| isocash | loop_dcfa | 36 s | 37 s | 52 s | 103 s |  |
| isocash | loop_dcfa_cm | 39 s | 39 s | 50 s | 97 s |  |
| isocash | loop_sample | 51 s | 47 s | 59 s | 108 s |  |
| isocash | noise |  | 5 s |  |  |  |
| isocash | pedestal | 129 s | 131 s | 162 s | 213 s | 16 runs, 113 s mean, 1813 s in all |
| isocash | power | 234 s |  |  |  |  |
| isocash | startup | 114 s | 108 s | 146 s | 190 s |  |
| isocash | step | 49 s | 47 s | 62 s | 107 s |  |
| isocash | thd | 445 s | 428 s | 540 s | 598 s |  |
| isocash_core | step | 63 s | 57 s | 82 s | 128 s |  |
| isocash, fault input_opens_first | function | 73 s |  |  |  |  |

Sum of the simulation times: 123.8 minutes. That whole `bash .ci/run` took 18.6 minutes of wall time and 119 minutes of user CPU time (the shell's `time`), within the aim of 30 minutes on 8 cores. A second `bash .ci/run` on a clean clone of the next commit, which changed only documents, took 21.9 minutes of wall time and 140 minutes of user CPU time, with the same figures, so the wall time varies by about 3 minutes from run to run on this machine. Of its wall time, the main configuration's simulations took 16.6 minutes (the spec check) and its fault 1.3 minutes, while the core's configuration spent 23 s on DRC, LVS and extraction, 3.3 minutes on its four step runs and 2 s on the rule script's fault beside it. The tests of the measurement code, the layout, the extraction and the rule script ran before them, in the first 41 s. The mismatch runs of the pedestal (30 minutes of CPU) and the THD bench (34 minutes) are still the longest items, and the model's runs and its fault come next.

## Changes for the CI time

Each change was kept only where every figure at tt moved by less than 0.005 uA or 0.1 dB. The times are from `signoff sim` at tt, one run at a time, on the schematic core before it was drawn unless said otherwise.

| Change | Effect on the figures at tt | Run time at tt |
|---|---|---|
| tmax of 2 ns on function, pedestal, step, thd and power, whose print step had limited every time step to 0.5 ns | held values moved by less than 5e-5 uA, THD by 0.0005 dB | thd 561 to 451 s, function 105 to 89 s, step 64 to 47 s, power 291 to 263 s |
| one period per level in the pedestal bench, with a sample settled when the input has not changed for 200 ns before its sampling instant | spread moved by 1.4e-6 uA | 250 to 136 s |
| parallel fingers of the extracted core merged into one device each (`layout/merge_fingers.py`) | step error 0.0013 uA on both netlists | step on the extracted core 109 to 54 s |
| both configurations side by side | none | the core's extraction, DRC, LVS and four step runs overlap the main configuration |
