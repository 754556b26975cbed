| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMRR with the extracted core | at least 30 | 36 | dB | ss_cold | 36 | 44 | met |
