| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power from VDD and VREF together, the extracted macro at 1.2 V and 27 C | at most 80 | 12.639 | uW | tt_1v20_27 | 12.639 | 12.639 | met |
| Ones-density error at 0 V, the macro's power run | at most 0.25 | 0 | % FS | tt_1v20_27 | 0 | 0 | met |
