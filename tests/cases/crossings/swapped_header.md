| Row | Worst | Limit | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale change across the supply range (transistors) | 0.41 | at most 2 | % | fast_wcs | 0.41 | 0.41 | met on the schematic |
