| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 72.115 | dB | ss_1v08_125 | 72.115 | 72.115 | met on the schematic |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.0708 | % FS | ss_1v08_125 | 0.0708 | 0.0708 | met on the schematic |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 72.115 | dB | ss_1v08_125 | 72.115 | 72.115 | met on the schematic (stretch) |
