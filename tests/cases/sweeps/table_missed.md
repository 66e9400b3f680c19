| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time the clamp sinks at least 10 mA, VDD ramped from 0 in 10 ns through 10 ohm | at least 500 | 412.7 | ns | tt temp=85.0 | 412.7 | 1181.1 | missed |
| time from the start of the 10 ns ramp until the clamp current stays below 1 mA | at most 5 | 2.9817 | us | tt temp=85.0 | 1.4283 | 2.9817 | met |
