| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power from VDD and VREF together, transistors at 1.2 V and 27 C | at most 80 | 21.179 | uW | tt_1v20_27 | 21.179 | 21.179 | met on the schematic |
