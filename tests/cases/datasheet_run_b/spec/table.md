| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain at low frequency | at least 50 | 57 | dB | tt_sample_3 | 57 | 70.25 | met |
