| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance of the 16 gates, the highest over pin voltages of 0.1 to 1.1 V | at most 600 | 454.97 | Ohm | ss_1v08_m40 | 99.834 | 454.97 | met |
| Differential error from the off gates' leakage, selected channel at 0, +-400 and +-800 mV | at most 0.05 | 0.0040945 | % FS | ss_1v08_125 | 0.00010537 | 0.0040945 | met |
| Leakage error as inmux_leak, ff transistors at 125 C and 1.08 V | at most 0.05 | 0.021782 | % FS | ff_1v32_m40 temp=125 vdd=1.08 | 0.021782 | 0.021782 | met |
| Break-before-make gap on a change of SEL or CHOP, the shortest | at least 0.1 | 7.163 | ns | ff_1v32_m40 | 7.163 | 16.692 | met |
| An off channel at 2.5 kHz on INP - INN, against the selected channel | at most -100 | -83.142 | dB | ss_1v08_125 | -132.88 | -83.142 | missed |
