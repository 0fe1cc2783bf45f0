| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 74.596 | dB | tt_1v20_27 | 74.596 | 74.596 | met on the schematic |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.083 | % FS | tt_1v20_27 | 0.083 | 0.083 | met on the schematic |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 74.596 | dB | tt_1v20_27 | 74.596 | 74.596 | met on the schematic (stretch) |
