| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time the clamp sinks at least 10 mA, VDD ramped from 0 in 10 ns through 10 ohm | at least 500 | 1181.1 | ns | tt temp=-40.0 | 1181.1 | 2582.5 | met |
| peak clamp voltage, missed rows are listed in signoff/pending | at most 4 | 2.11 | V | tt | 2.11 | 2.11 | met (stretch) |
