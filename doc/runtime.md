# Run times

Each figure is the time of one ngspice run, single-threaded, taken from the run folders of one whole `bash .ci/run` on the 8-core machine (the run of the commit that brought the 3 pF hold capacitors). Up to eight runs shared the cores, so the times are close to CPU time. Loading the SG13G2 models takes under a second of each run.

| Bench | Simulated time | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function | 7.05 us | 100 s | 98 s | 120 s | 128 s |
| pedestal | 18.05 us | 251 s | 246 s | 309 s | 324 s |
| pedestal, 16 mismatch seeds at tt | 18.05 us each | 259 s mean, 4140 s in all | | | |
| step | 4.55 us | 64 s | 63 s | 74 s | 83 s |
| thd | 35.55 us | 498 s | 497 s | 601 s | 624 s |
| loop_sample | 3.8 us | 54 s | 50 s | 56 s | 65 s |
| loop_copier_cm | 3.8 us | 46 s | 44 s | 62 s | 67 s |
| startup | 10.05 us | stalled | stalled | 113 s | 120 s |
| noise | two .noise sweeps | | 9 s | | |
| power | 20.04 us | 265 s | | | |

That whole `.ci/run` took 35 minutes of wall time and 193 CPU minutes, 40 of them in the two stalled start-up runs, which waited for a 20-minute time-out. With the time-out of the start-up bench at 10 minutes, the next whole `.ci/run` on a fresh clone took 24.6 minutes of wall time and 170 CPU minutes, within the aim of 30 minutes. The mismatch runs of the pedestal and the THD bench are the longest items. A shorter record for the mismatch row is the first saving to take when the model, the logic flow and the layout chain join CI.
