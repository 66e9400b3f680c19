| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time the clamp sinks at least 10 mA, VDD ramped from 0 in 10 ns through 10 ohm | at least 500 | 1181.1 | ns | tt temp=-40.0 | 1181.1 | 2582.5 | met on the schematic |
| time from the start of the 10 ns ramp until the clamp current stays below 1 mA | at most 5 | 5.31 | us | tt temp=85.0 | 1.4283 | 5.31 | missed on the schematic |
