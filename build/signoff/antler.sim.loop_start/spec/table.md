| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock frequency at the flip-flop clock pins after lock | at least 9.9, at most 10.1 |  | MHz |  |  |  | not measured |
| clock frequency at the flip-flop clock pins after lock | at least 9.9, at most 10.1 |  | MHz |  |  |  | not measured |
| average supply current after lock, slicer and flip-flop load included | at most 1.2 |  | mA |  |  |  | not measured |
