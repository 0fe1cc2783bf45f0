| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance of each DAC driver, the highest of the four | at most 600 | 293.05 | Ohm | ss_1v08_125 | 195.41 | 293.05 | met |
