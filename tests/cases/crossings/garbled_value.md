| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale change across the supply range (transistors) | at most 2 | 0.4x1 | % | fast_wcs | 0.4x1 | 0.4x1 | met on the schematic |
