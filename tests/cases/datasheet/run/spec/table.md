| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 60 | 73.879 | dB | fast_hot | 73.879 | 76.111 | met on the schematic |
| Column level held by the clamp | at least 0.5 | 0.60477 | V | slow_cold | 0.60477 | 1.1726 | met on the schematic |
| Rise of the rest level with the p-well at -0.8 V | at least 0.1 | 0.1421 | V | tt | 0.1421 | 0.1421 | met on the schematic |
| Bias current error after VDDA is applied | at most 2 | 0.41 | % | tt | 0.41 | 0.41 | met on the schematic |
| CDS gain of the model against the transistors | at most 0.5 | 0.61 | % | fast_hot | 0.04 | 0.61 | missed on the schematic |
| Growth of the largest disturbance | at least 30 | 30.528 | % | fast_hot | 30.528 | 39.824 | met on the schematic (stretch) |
