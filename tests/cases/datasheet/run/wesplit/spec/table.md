| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz | at least 6 | 12 | dB | ss_cold | 12 | 17 | met on the schematic |
| CMRR, worst of 3 samples at each corner | at least 30 | 31.5 | dB | ss_cold sample 2 | 31.5 | 46 | met on the schematic |
| Supply ripple to output, worst of 3 samples | at most -30 | -33 | dB | tt sample 2 | -45 | -33 | met on the schematic |
| CMRR, typical (stretch) | at least 40 | 38.5 | dB | tt | 38.5 | 38.5 | missed on the schematic (stretch) |
| CMRR predicted by the model | at least 30 | 32.25 | dB | ss_cold | 32.25 | 44 | met on the schematic |
| CMRR with the coils' capacitance 10% low and high | at least 30 | 36.5 | dB | tt c_wind=0.9 sample 2 | 36.5 | 39 | met on the schematic |
