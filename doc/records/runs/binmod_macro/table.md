| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power from VDD and VREF together, the extracted macro at 1.2 V and 27 C | at most 80 | 12.63 | uW | tt_1v20_27 | 12.63 | 12.63 | met |
| Ones-density error at +100 mV on channel 0, the macro's power run | at most 0.25 | 0.058139 | % FS | tt_1v20_27 | 0.058139 | 0.058139 | met |
