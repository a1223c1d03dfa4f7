| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stretch: largest \|DNL\| of the sweep | at most 0.5 | 0.31 | LSB | slow_bcs | 0.31 | 0.31 | met on the schematic (stretch) |
