| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 30 pF | at most 1800 | 1423.9 | e | ss_hot | 1335.2 | 1423.9 | met on the schematic |
| Time walk | at most 1.5 | 0.351 | ns | tt | 0.351 | 0.351 | met with the layout extracted |
