| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-time \| of the 10 ns ramp | at least 500 | 560.5 | ns | ss_hot | 560.5 | 710 | met |
| release | at most 5 | | us | ss_hot | | | not measured (no figure) |
