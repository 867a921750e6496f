| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the stage | at least 1.98, at most 2.01 |  | V/V |  |  |  | not measured |
| least margin | at least 50 | 61.2 | mV | cold fast=1 | 61.2 | 64.0 | met on the schematic |
| differential DC gain | at least 60 | 70.788 | dB | cold fast=1 | 70.788 | 80.543 | met on the schematic |
| differential DC gain at typical | at least 66 | 70.788 | dB | cold fast=1 | 70.788 | 80.543 | met on the schematic (stretch) |
