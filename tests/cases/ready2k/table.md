| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start (test input) | at most 8 | 1.5 | % | ff_hot | 0.25 | 1.5 | met on the schematic |
