| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to valid data | at most 4 | 2.8509 | ns | ss temp=-40 | 2.7858 | 2.8509 | met on the schematic |
| supply current in standby | at most 1 | 0.5 | uA | tt | 0.5 | 0.5 | met |
