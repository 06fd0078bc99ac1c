| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core step | at most 0.36 | 0.0006 | uA | tt | 0.0006 | 0.0006 | met |
