| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power averaged over the fast-range pattern, reference included, 1.2 V and 27 C (transistors) | at most 250 | 206.19 | nW | met |
