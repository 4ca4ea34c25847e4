| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 10 mA | at least 1.164 | 1.19 | V | fast_hot | 1.19 | 1.2 | met on the schematic |
| Phase margin | at least 45 | 52.1 | deg | slow_cold iload=1m | 52.1 | 80 | met on the schematic |
