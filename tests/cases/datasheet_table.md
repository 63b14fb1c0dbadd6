| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input threshold | at least 0.3, at most 0.8 | 0.408 | mV | slow | 0.408 | 0.6664 | met on the schematic |
| input threshold in mismatch runs | at least 0.3, at most 0.8 | 0.3911 | mV | tt sample 2 | 0.3911 | 0.4537 | met on the schematic |
| enable to ready | at most 1000 | 758.06 | us | slow | 750.05 | 758.06 | met on the schematic |
| current with enable low | at most 200 | 165.03 | nA | fast | 165.03 | 165.03 | met on the schematic |
| offset in trim units | at least -1, at most 1 | -1.742e-05 | trim units | tt | -1.742e-05 | -1.742e-05 | met |
| model threshold against the transistors' | at most 20 |  | % |  |  |  | not measured |
