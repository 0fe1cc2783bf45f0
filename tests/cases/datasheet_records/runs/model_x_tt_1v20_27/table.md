| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 74.596 | dB | tt_1v20_27 | 74.596 | 74.596 | met on the schematic |
