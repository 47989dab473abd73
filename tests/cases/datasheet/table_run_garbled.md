| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to valid data | at most 4 | 2.8509 | ns | ss temp=-40 |
