| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Evaluate pulse with DONE held low, the delay line's own time-out | at least 8 | 14.097 | ns | ff_1v32_m40 | 14.097 | 33.018 | met |
| DONE rise to CKE fall | at most 1 | 0.4384 | ns | ss_1v08_125 | 0.2105 | 0.4384 | met |
