| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain at low frequency | at least 50 | 55.5 | dB | ss_cold | 54.5 | 60 | met on the schematic |
| output noise \| integrated | at most 10 | 12 | uV | ss_cold | 8 | 12 | missed |
