| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the follower output | at least 1.5 | 1.55 | mV/fC | ss_cold | 1.55 | 1.65 | met on the schematic |
| Output noise at the follower | at most 1 | 0.52 | mV | tt | 0.47 | 0.52 | met on the schematic |
| Leading-edge jitter estimate at 15 fC | at most 50 | 52.5 | ps | ss_cold | 27.8 | 52.5 | missed on the schematic |
| Time-walk residual after TOT correction (model) | at most 10 |  | ps |  |  |  | not measured |
| Leading-edge jitter estimate at 6 fC (stretch) | at most 100 | 65.7 | ps | ss_cold | 56.7 | 65.7 | met on the schematic (stretch) |
| Overdrive of the RF0 branch switch while on | at least 0.25 | 0.29 | V | ss_cold ib=0 | 0.29 | 0.61 | met on the schematic |
| Standard deviation of the discriminator baseline over 20 mismatch samples at tt | at most 0.005 | 0.0041 | V | tt, sigma of 20 samples | 0.0041 | 0.0041 | met on the schematic |
