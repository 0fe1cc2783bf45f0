| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 71.422 | dB | ss_1v08_m40 | 71.422 | 71.422 | met on the schematic |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.0952 | % FS | ss_1v08_m40 | 0.0952 | 0.0952 | met on the schematic |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 71.422 | dB | ss_1v08_m40 | 71.422 | 71.422 | missed on the schematic (stretch) |
