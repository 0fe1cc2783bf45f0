| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones-density error against 0.5 + Vin/2 V at -400, 0, +400 mV, transistors with the extracted core | at most 2 | 0.087209 | % FS | tt_1v20_27 | 0.062984 | 0.087209 | met on the schematic |
| Power from VDD and VREF together, transistors at 1.2 V and 27 C | at most 80 | 21.179 | uW | tt_1v20_27 | 21.179 | 21.179 | met on the schematic |
