| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 10 | 12.5 | dB | ss | 12.5 | 31.25 | met on the schematic |
| wake-up time | at most 1 | 0.75 | us | ff | 0.25 | 0.75 | met on the schematic |
| LO-to-IF isolation | at least 35 | 30 | dB | ss sample 2 | 30 | 61 | missed on the schematic |
| iip2 | at least 40 |  | dBm |  |  |  | not measured |
| iip2_stretch | at least 50 |  | dBm |  |  |  | not measured (stretch) |
| bias start-up | at most 0.3 | 0.45 | us | tt | 0.45 | 0.45 | missed on the schematic |
| supply current at every corner | at most 2.6 | 2 | mA | ff | 1 | 2 | met on the schematic (stretch) |
