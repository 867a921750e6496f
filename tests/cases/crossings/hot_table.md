| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the stage | at least 1.98, at most 2.01 | 1.9832 | V/V | hot fast=1 | 1.9832 | 1.9859 | met on the schematic |
| least margin | at least 50 | -76.775 | mV | hot fast=0 | -76.775 | -72.381 | missed on the schematic |
| differential DC gain | at least 60 | 52.136 | dB | hot fast=1 | 52.136 | 60.792 | missed on the schematic |
| differential DC gain at typical | at least 66 | 52.136 | dB | hot fast=1 | 52.136 | 60.792 | missed on the schematic (stretch) |
