| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Box temperature coefficient | at most 60 | 28.659 | ppm/C | fast_hot | 26.036 | 28.659 | met on the schematic |
| Model against transistors | at most 2 | 0.8 | mV | slow_cold | 0.3 | 0.8 | met on the schematic |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
| Settling after EN rises | at most 50 | 75.169 | us | slow_cold | 26.006 | 75.169 | missed on the schematic |
