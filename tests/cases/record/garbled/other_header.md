| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| release | at most 5 | 1.25 | us | ss_hot | met |
