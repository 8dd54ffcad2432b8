| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain at low frequency | at least 50 | 57 | dB | tt sample 3 | 57 | 70.25 | met |
