| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise of the loop filter and DAC referred to the input, 1 Hz to 2.5 kHz, a .noise estimate | at most 40 | 36.477 | uV | ss_1v08_125 | 24.327 | 36.477 | met |
