| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV, whole modulator at typical | at most 2 | 0.081153 | % FS | tt_1v20_27 | 0.081153 | 0.081153 | met |
| Comparator delay at 5 mV overdrive, worst polarity, on extracted layout | at most 5 | 3.935 | ns | ss_1v08_m40 | 1.693 | 3.935 | met |
| Comparator offset sigma before trim, 20 seeds, schematic at 1.2 V and 27 C | at most 8 | 1.0153 | mV | tt_1v20_27, sigma of 20 samples | 1.0153 | 1.0153 | met |
| Ones-density error against 0.5 + Vin/2 V at -400, 0, +400 mV, transistors with the extracted core | at most 2 | 0.096899 | % FS | ss_1v08_125 | 0.081153 | 0.096899 | met |
| Ones-density shift at +400 mV between 1.08 and 1.32 V supply, at -40 and 125 C | at most 0.5 | 0.04845 | % FS | ss_1v08_125 temp=-40 | 0.018169 | 0.04845 | met |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 66 | 73.503 | dB | ss_1v08_m40 | 73.503 | 75.714 | met |
| Power from VDD and VREF together, transistors at 1.2 V and 27 C, the highest of the density bench's three inputs | at most 80 | 12.713 | uW | tt_1v20_27 | 12.713 | 12.713 | met |
| Model ones-density against transistors at -400, 0, +400 mV, the density bench's own transients | at most 1 | 0.096899 | % FS | ss_1v08_125 | 0.030281 | 0.096899 | met |
| Ones-density error at 0 V after VDD and VREF ramp from 0 V in 5 us, transistors | at most 2 | 0.096899 | % FS | ss_1v08_125 | 0.036337 | 0.096899 | met |
| Worst ones-density error of the model over DC inputs from -0.8 to +0.8 V | at most 2 | 0.1013 | % FS | ss_1v08_m40 | 0.0488 | 0.1013 | met |
| Sinc3 decimator against its reference model, mismatched codes | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Unknown output bits after reset, Icarus | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5 % derate, routed | at least 0 | 235.34 | ns | tt_1v20_27 | 235.34 | 235.34 | met |
| Worst hold slack at the slow and fast corners, 5 % derate, routed | at least 0 | 0.1269 | ns | tt_1v20_27 | 0.1269 | 0.1269 | met |
| Detailed-route violations of the decimator | at most 0 | 0 |  | tt_1v20_27 | 0 | 0 | met |
| Peak SNDR in 2.5 kHz, on the model, worst corner | at least 72 | 73.503 | dB | ss_1v08_m40 | 73.503 | 75.714 | met (stretch) |
| Comparator offset sigma before trim, 20 seeds | at most 4 | 1.0153 | mV | tt_1v20_27, sigma of 20 samples | 1.0153 | 1.0153 | met (stretch) |
| Comparator delay at 5 mV overdrive, ff transistors at 125 C and 1.08 V | at most 5 | 2.007 | ns | ff_1v32_m40 temp=125 vdd=1.08 | 2.007 | 2.007 | met |
| Chopped pair's residual at +20 mV, the mean of the straight and crossed errors, macro on channel 0, fixed mismatch seeds | at most 0.03 | 0.009811 | % FS | tt_1v20_27 sample 2 | 0.006783 | 0.009811 | met |
