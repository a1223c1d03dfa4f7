| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the output mirror's regulation loop, worst of codes 1 and 127 (transistors) | at least 45 |  | deg |  |  |  | not measured |
