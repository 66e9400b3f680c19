| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stretch: peak clamp voltage | at most 4 | 2.31 | V | slow_cold | 2.31 | 2.31 | met on the schematic (stretch) |
| time the clamp sinks 10 mA | at least 500 | 612.5 | ns | slow_cold | 612.5 | 612.5 | met on the schematic |
| release | at most 5 | 1.25 | us | slow_cold | 1.25 | 1.25 | met on the schematic |
| standby current at typical | at most 300 | 98.2 | nA | slow_cold | 98.2 | 98.2 | met on the schematic |
| headroom | at least 150 | 412 | mV | slow_cold | 412 | 412 | met on the schematic |
