| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Zero-code output noise | at most 11 | 5.41 | uV | slow_hot | 4.07 | 5.41 | met on the schematic |
| THD+N (model) | at most -90 | -99 | dB | fast_hot sample 1 | -103 | -99 | met |
| Unit output step | at least 125 | 124.26 | mV | tt sample 1 | 124.26 | 125.46 | not met |
