| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal spread over 17 DC levels, before trim (extracted core) | at most 0.2 | 0.044 | uA | ss_hot | 0.016 | 0.044 | met |
| Worst seed's pedestal spread, fixed-seed mismatch, typical | at most 0.4 | 0.055 | uA | tt | 0.021 | 0.055 | met |
| Phase margin of the sample-phase loop (differential mode) | at least 50 | 79.3 | deg | ss_hot | 79.3 | 83.1 | met |
| Model SNDR over a 4096-sample record | printed | 70.5 | dB | tt | 70.5 | 70.5 | printed (stretch) |
