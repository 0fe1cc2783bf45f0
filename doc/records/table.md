| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV, whole modulator at typical | at most 2 | 0.087209 | % FS | tt_1v20_27 | 0.087209 | 0.087209 | met on the schematic |
| Comparator delay at 5 mV overdrive, worst polarity, on extracted layout | at most 5 | 3.814 | ns | ss_1v08_m40 | 1.629 | 3.814 | met on the schematic |
| Comparator offset sigma before trim, 20 seeds, schematic at 1.2 V and 27 C | at most 8 | 1.0108 | mV | tt_1v20_27, sigma of 20 samples | 1.0108 | 1.0108 | met on the schematic |
| Ones-density error against 0.5 + Vin/2 V at -400, 0, +400 mV, transistors with the extracted core | at most 2 | 0.099322 | % FS | ss_1v08_m40 | 0.075097 | 0.099322 | met on the schematic |
| Ones-density shift at +400 mV between 1.08 and 1.32 V supply, at -40 and 125 C | at most 0.5 | 0.042393 | % FS | ss_1v08_125 temp=-40 | 0 | 0.042393 | met on the schematic |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 73.336 | dB | ss_1v08_m40 | 73.336 | 75.693 | met on the schematic |
| Power from VDD and VREF together, transistors at 1.2 V and 27 C | at most 80 | 11.236 | uW | tt_1v20_27 | 11.236 | 11.236 | met on the schematic |
| Model ones-density against transistors at -400, 0, +400 mV | at most 1 | 0.0606 | % FS | tt_1v20_27 | 0.0424 | 0.0606 | met on the schematic |
| Ones-density error at 0 V after a supply ramp from 0 V, transistors | at most 2 | 0.036337 | % FS | ff_1v32_m40 | 0 | 0.036337 | met on the schematic |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.1013 | % FS | ss_1v08_m40 | 0.0525 | 0.1013 | met on the schematic |
| Sinc3 decimator against its reference model, mismatched codes | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Unknown output bits after reset, Icarus | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5 % derate, routed | at least 0 | 235.34 | ns | tt_1v20_27 | 235.34 | 235.34 | met |
| Worst hold slack at the slow and fast corners, 5 % derate, routed | at least 0 | 0.1269 | ns | tt_1v20_27 | 0.1269 | 0.1269 | met |
| Detailed-route violations of the decimator | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 73.336 | dB | ss_1v08_m40 | 73.336 | 75.693 | met on the schematic (stretch) |
| Comparator offset sigma before trim, 20 seeds | at most 4 | 1.0108 | mV | tt_1v20_27, sigma of 20 samples | 1.0108 | 1.0108 | met on the schematic (stretch) |
| Comparator delay at 5 mV overdrive, ff transistors at 125 C and 1.08 V | at most 5 | 1.922 | ns | ff_1v32_m40 temp=125 vdd=1.08 | 1.922 | 1.922 | met on the schematic |
