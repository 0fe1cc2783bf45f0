| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model ones-density against transistors at -400, 0, +400 mV | at most 1 | 0.0787 | % FS | tt_1v20_27 | 0.0787 | 0.0787 | met on the schematic |
