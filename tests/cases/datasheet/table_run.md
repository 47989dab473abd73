| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to valid data | at most 4 | 2.8509 | ns | ss temp=-40 | 2.7858 | 2.8509 | met on the schematic |
| model access time against the transistors | at most 10 | 3.4 | % | tt | 2.8 | 3.4 | met on the schematic |
| sequencer testbench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
