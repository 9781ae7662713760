| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias current from a dead start | at least -2, at most 2 | -0.25 | % | fast_hot_1v7 | -0.25 | -0.25 | met on the schematic |
