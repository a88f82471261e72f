| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock frequency at the flip-flop clock pins after lock | at least 9.9, at most 10.1 |  | MHz |  |  |  | not measured |
| clock frequency at the flip-flop clock pins after lock | at least 9.9, at most 10.1 |  | MHz |  |  |  | not measured |
| calibrator clock cycles from the start of the supply ramp to lock, fixed-seed mismatch | at most 150 |  | cycles |  |  |  | not measured |
| TIA differential output amplitude after lock, fixed-seed mismatch | at least 0.4, at most 0.7 |  | Vpp |  |  |  | not measured |
| average supply current after lock, slicer and flip-flop load included | at most 1.2 |  | mA |  |  |  | not measured |
