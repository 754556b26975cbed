| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz | at least 6 | 12 | dB | ss_cold | 12 | 17 | met on the schematic |
| Input S11 in band | at most -8 | -12.5 | dB | ss_cold | -25 | -12.5 | met on the schematic |
| CMRR, worst of 3 samples at each corner | at least 30 | 31.5 | dB | ss_cold sample 2 | 31.5 | 41 | met on the schematic |
| Supply ripple to output, worst of 3 samples | at most -30 | -33 | dB | tt sample 2 | -45 | -33 | met on the schematic |
| CMRR, typical (stretch) | at least 40 | 41 | dB | tt | 41 | 41 | met on the schematic (stretch) |
| CMRR predicted by the model | at least 30 |  | dB |  |  |  | not measured |
