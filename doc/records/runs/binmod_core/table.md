| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator delay at 5 mV overdrive, worst polarity, on the extracted core | at most 5 | 3.815 | ns | ss_1v08_m40 | 1.629 | 3.815 | met |
