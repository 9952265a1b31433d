| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power averaged over the fast-range pattern, reference included, 1.2 V and 27 C (transistors) | at most 250 | 206.19 | nW | tt amp=0.5 range=0 | 203.87 | 206.19 | met on the schematic |
| model-predicted bit error rate at 300 mV peak (model) | at most 1e-06 |  |  |  |  |  | not measured (stretch) |
