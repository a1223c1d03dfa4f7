| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale change across the supply range (transistors) | at most 2 | 0.41 | % | fast_wcs | met on the schematic |
