[[spec]]
name = "pedestal_spread"
figure = "pedestal.spread_ua"
max = 0.2
unit = "uA"
about = "Pedestal spread over 17 DC levels, before trim (extracted core)"

[[spec]]
name = "pedestal_mismatch"
figure = "pedestal.spread_ua"
max = 0.4
unit = "uA"
samples = 3
about = "Worst seed's pedestal spread, fixed-seed mismatch, typical"

[[spec]]
name = "pm_sample"
figure = "loop_sample.pm_deg"
min = 50
unit = "deg"
about = "Phase margin of the sample-phase loop (differential mode)"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
unit = "dB"
stretch = true
about = "Model SNDR over a 4096-sample record"
