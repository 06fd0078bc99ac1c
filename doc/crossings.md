# Crossings of the ranges

The locked corners hold the process, the supply and the temperature together (slow with 3.0 V, fast with 3.6 V and cold). The specification's ranges also allow their crossings, so the shortest bench of each block is run once at six more corners, outside CI. The configuration is `benches/crossings.toml`, of kind models, with the same cells and wire loads as `signoff/isocash.toml` and without the locked limits. It repeats the specification's limits on the step and on the two amplifier loops, so that each run prints whether they are met. `make crossings` runs it.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 3.0 | -40 | typ |
| fast_hot_low | ff | 3.0 | 85 | bcs |
| ss_bcs | ss | 3.0 | 85 | bcs |
| ff_wcs | ff | 3.6 | -40 | wcs |
| sf | sf | 3.3 | 27 | typ |
| fs | fs | 3.3 | 27 | typ |

| Block | Bench | Figures |
|---|---|---|
| csh_core | step | held error 200 ns after the -180 to +180 uA step |
| dcfa_amp | loop_dcfa, loop_dcfa_cm | phase margin of the hold loop and of the amplifier's common-mode loop |
| bias | bias_op | every bias output and the supply current after a supply ramp, with the amplifier as load |
| clkgen | clock_gaps | the gaps between the phases and the slowest edge, on the clock generator with its switch and wire loads |

Every figure below is from the schematic with its estimated wire loads, simulated in ngspice. They come from one `signoff sim benches/crossings.toml` of the commit that added this page, and the columns of the locked corners from `signoff sim signoff/isocash.toml` of the same benches and commit.

## Core and amplifier

| Corner | Step error (uA) | Held value after the step (uA) | pm_dcfa (deg) | pm_dcfa_cm (deg) |
|---|---|---|---|---|
| slow_cold | 6.9e-5 | 179.87 | 90.0 | 46.1 |
| fast_hot_low | 1.1e-4 | 179.89 | 83.7 | 44.2 |
| ss_bcs | 7.6e-6 | 179.82 | 84.0 | 45.6 |
| ff_wcs | 4.5e-5 | 179.95 | 89.8 | 46.5 |
| sf | 2.6e-5 | 179.90 | 89.9 | 46.1 |
| fs | 5.1e-5 | 179.92 | 84.3 | 46.7 |
| tt (locked) | | | 84.3 | 46.4 |
| ss_hot (locked) | | | 89.9 | 49.4 |
| ss_cold (locked) | | | 84.9 | 47.9 |
| ff_cold (locked) | | | 89.9 | 42.7 |

The step settles at every crossing, far inside its limit of 0.36 uA. The differential hold loop is close to first order everywhere, so its fitted damping is large and poorly defined (zeta from 1.5 to 20), and its margin reads between 84 and 90 degrees. The amplifier's common-mode loop misses 50 degrees at every crossing by about as much as at the locked corners. No crossing is worse than ff_cold. This miss stands in `signoff/pending`.

## Bias

| Corner | iref | vbp | vbcm, vbtail | vcsref | vdump | vcm_amp | ibamp | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.991 | 0.951 | 1.923 | 2.218 | 1.232 | 1.526 | 2.077 | 285.4 |
| fast_hot_low | 0.846 | 0.868 | 2.099 | 1.949 | 1.159 | 1.509 | 1.744 | 294.0 |
| ss_bcs | 0.952 | 0.682 | 1.979 | 2.181 | 1.279 | 1.655 | 1.983 | 290.1 |
| ff_wcs | 0.885 | 1.720 | 2.643 | 1.999 | 1.126 | 1.399 | 1.844 | 295.0 |
| sf | 0.944 | 1.242 | 2.339 | 2.092 | 1.231 | 1.559 | 1.974 | 291.9 |
| fs | 0.891 | 1.150 | 2.279 | 2.092 | 1.174 | 1.487 | 1.854 | 292.9 |
| tt (locked) | 0.919 | 1.197 | 2.309 | 2.092 | 1.203 | 1.524 | 1.915 | 292.4 |

Voltages are in volts. The bias starts from the supply ramp at every crossing and lands within the spread of the locked corners. Its outputs depend on the process, the supply and the temperature only, so ss_bcs equals ss_hot, slow_cold equals ss_cold and ff_wcs equals ff_cold to every printed digit. The largest departure is vbp at ss_bcs (0.68 V), the same as at ss_hot, where the headroom bench finds the cascodes P2 with 395 mV to spare.

## Clock generator

| Corner | az to s | s to t | t to h | h to t | t to d | d to t | Slowest edge |
|---|---|---|---|---|---|---|---|
| slow_cold | 4.70 | 2.56 | 2.57 | 6.75 | -0.52 | -0.52 | 0.59 |
| fast_hot_low | 6.67 | 3.71 | 3.70 | 9.58 | -0.53 | -0.58 | 0.57 |
| ss_bcs | 7.33 | 4.08 | 4.08 | 10.84 | -0.68 | -0.70 | 0.74 |
| ff_wcs | 3.45 | 1.88 | 1.87 | 4.85 | -0.37 | -0.41 | 0.41 |
| sf | 5.04 | 2.78 | 2.77 | 7.53 | -0.51 | -0.55 | 0.55 |
| fs | 5.25 | 2.90 | 2.91 | 7.44 | -0.48 | -0.51 | 0.57 |
| tt (locked) | 5.14 | 2.84 | 2.84 | 7.48 | -0.49 | -0.53 | 0.53 |

Times are in ns. A gap runs from the phase that turns its switch off crossing 10% of VDD to the next phase leaving its rail. The gap from phi_az to phi_s stays between 3.45 and 7.33 ns and every other gap of the phase order is at least 1.87 ns at every crossing, as at the locked corners. The dump switches are make-before-break against S3 on purpose, so that the front-end pin is never left open, which is why the gaps between phi_t and phi_d are negative. The clock generator has no kit capacitors or resistors, so its passive corners change nothing.
