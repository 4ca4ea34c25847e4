| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 48.3 | deg | tt iload=1m | 48.3 | 79 | met |
| Short current | at most 50 | 44 | mA | fast_hot | 30 | 44 | met |
