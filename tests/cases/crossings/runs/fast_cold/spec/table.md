| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stretch: peak clamp voltage | at most 4 | 4.2 | V | fast_cold | 4.2 | 4.2 | missed on the schematic (stretch) |
| time the clamp \| sinks 10 mA | at least 500 | 480 | ns | fast_cold | 480 | 480 | missed on the schematic |
| release | at most 5 | 4.6 | us | fast_cold | 4.6 | 4.6 | met on the schematic |
| standby current at typical | at most 300 | 310 | nA | fast_cold | 310 | 310 | missed on the schematic |
| headroom | at least 150 | 290 | mV | fast_cold | 290 | 290 | met on the schematic |
