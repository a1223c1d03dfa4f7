| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale change over an output swing of 0.3 to 0.9 V (transistors) | at most 2 | 1.1272 | % | fast_1v08 | 1.1272 | 1.1272 | met on the schematic |
| supply current at code zero, less the DAC and branch currents (transistors) | at most 6 | 7.5227 | uA | fast_1v08 | 7.5227 | 7.5227 | missed on the schematic |
