| Row | Limit | Worst | Where | Unit | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
