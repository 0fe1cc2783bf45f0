| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 74.798 | dB | ff_1v32_m40 | 74.798 | 74.798 | met on the schematic |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.0891 | % FS | ff_1v32_m40 | 0.0891 | 0.0891 | met on the schematic |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 74.798 | dB | ff_1v32_m40 | 74.798 | 74.798 | met on the schematic (stretch) |
