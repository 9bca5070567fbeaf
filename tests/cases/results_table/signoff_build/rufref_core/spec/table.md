| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dVBE of the 1:8 array | at least 2.07, at most 2.21 | 2.1749 | kT/q | tt | 2.1652 | 2.1749 | met |
