# Crossings of the ranges

The locked corners hold the process, the supply and the temperature together (slow with 3.0 V, fast with 3.6 V and cold). The specification's ranges also allow their crossings, so the shortest bench of each block is run once at six more corners, outside CI. The configuration is `benches/crossings.toml`, of kind models, with the same cells and wire loads as `signoff/isocash.toml` and without the locked limits. It repeats the specification's limits on the step and on the two amplifier loops, so that each run prints whether they are met. `make crossings` runs it.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 3.0 | -40 | typical |
| fast_hot_low | ff | 3.0 | 85 | bcs |
| ss_bcs | ss | 3.0 | 85 | bcs |
| ff_wcs | ff | 3.6 | -40 | wcs |
| sf | sf | 3.3 | 27 | typical |
| fs | fs | 3.3 | 27 | typical |

| Block | Bench | Figures |
|---|---|---|
| csh_core | step | held error 200 ns after the -180 to +180 uA step |
| dcfa_amp | loop_dcfa, loop_dcfa_cm | phase margin of the hold loop and of the amplifier's common-mode loop |
| bias | bias_op | every bias output and the supply current after a supply ramp, with the amplifier as load |
| clkgen | clock_gaps | the gaps between the phases and the slowest edge, on the clock generator with its switch and wire loads |

Every figure below comes from one `make crossings` (`signoff sim benches/crossings.toml`) of the commit that set Ccm and S5 of the copier's common-mode loop, on the schematic with its estimated wire loads. The rows of the locked corners come from the whole CI run of the same design, on the extracted core (step and the two amplifier loops), and from `signoff sim signoff/isocash.toml bias_op clock_gaps --corner tt` (the bias and the clock generator with their wire loads).

## Core and amplifier

| Corner | Step error (uA) | Held value after the step (uA) | pm_dcfa (deg) | pm_dcfa_cm (deg) |
|---|---|---|---|---|
| slow_cold | 0.0029 | 179.98 | 71.6 | 69.7 |
| fast_hot_low | 0.0018 | 179.98 | 71.3 | 68.9 |
| ss_bcs | 0.0038 | 179.97 | 71.7 | 70.0 |
| ff_wcs | 0.0024 | 179.98 | 71.8 | 69.5 |
| sf | 0.0029 | 179.98 | 71.9 | 69.7 |
| fs | 0.0031 | 179.98 | 71.7 | 70.4 |
| tt (locked) | 0.0006 | | 73.7 | 70.8 |
| ss_hot (locked) | 0.0038 | | 74.7 | 72.5 |
| ss_cold (locked) | 0.0003 | | 74.2 | 71.3 |
| ff_cold (locked) | 0.0014 | | 72.4 | 68.0 |

The step settles at every crossing, far inside its limit of 0.36 uA. The DCFA hold loop keeps 71 to 72 degrees and the amplifier's common-mode loop 68.9 to 70.4 degrees at every crossing, against 50. The crossings read up to 3 degrees below the locked corners, whose figures come from the extracted core, and no crossing comes near a limit.

## Bias

| Corner | iref | vbp | vbcm, vbtail | vcsref | vdump | vcm_amp | ibamp | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.991 | 0.951 | 1.923 | 2.218 | 1.232 | 1.526 | 2.077 | 314.7 |
| fast_hot_low | 0.846 | 0.868 | 2.099 | 1.948 | 1.159 | 1.509 | 1.744 | 325.0 |
| ss_bcs | 0.952 | 0.682 | 1.979 | 2.181 | 1.278 | 1.655 | 1.983 | 320.5 |
| ff_wcs | 0.885 | 1.720 | 2.643 | 1.999 | 1.126 | 1.399 | 1.844 | 325.7 |
| sf | 0.944 | 1.242 | 2.339 | 2.092 | 1.231 | 1.559 | 1.974 | 322.4 |
| fs | 0.891 | 1.150 | 2.279 | 2.092 | 1.174 | 1.487 | 1.854 | 323.5 |
| tt (locked) | 0.919 | 1.197 | 2.309 | 2.092 | 1.203 | 1.524 | 1.915 | 322.9 |

Voltages are in volts. The bias starts from the supply ramp at every crossing and lands within the spread of the locked corners. Its outputs depend on the process, the supply and the temperature only, so ss_bcs equals ss_hot, slow_cold equals ss_cold and ff_wcs equals ff_cold to every printed digit. The largest departure is vbp at ss_bcs (0.68 V), the same as at ss_hot, where the headroom bench finds the cascodes P2 with 394 mV to spare. The supply current of the bias and the amplifier grew by about 30 uA when the amplifier's common-mode sense tails were raised to 20 uA.

## Clock generator

| Corner | az to s | s to t | t to h | h to t | t to d | d to t | Slowest edge |
|---|---|---|---|---|---|---|---|
| slow_cold | 4.70 | 2.56 | 2.57 | 6.74 | -0.52 | -0.52 | 0.59 |
| fast_hot_low | 6.67 | 3.71 | 3.70 | 9.58 | -0.53 | -0.58 | 0.57 |
| ss_bcs | 7.33 | 4.08 | 4.08 | 10.84 | -0.68 | -0.70 | 0.74 |
| ff_wcs | 3.45 | 1.88 | 1.87 | 4.85 | -0.37 | -0.41 | 0.41 |
| sf | 5.04 | 2.78 | 2.77 | 7.53 | -0.51 | -0.55 | 0.55 |
| fs | 5.25 | 2.90 | 2.91 | 7.44 | -0.48 | -0.51 | 0.57 |
| tt (locked) | 5.14 | 2.84 | 2.84 | 7.48 | -0.49 | -0.53 | 0.53 |

Times are in ns. A gap runs from the phase that turns its switch off crossing 10% of VDD to the next phase leaving its rail. The gap from phi_az to phi_s stays between 3.45 and 7.33 ns and every other gap of the phase order is at least 1.87 ns at every crossing, as at the locked corners. The dump switches are make-before-break against S3 on purpose, so that the front-end pin is never left open, which is why the gaps between phi_t and phi_d are negative. The clock generator has no kit capacitors or resistors, so its passive corners change nothing.
