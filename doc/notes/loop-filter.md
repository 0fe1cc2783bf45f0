# Loop filter

binmod_lf is the passive two-pole filter between the inputs, the feedback DAC and the comparator. On each side rin (from INP) and rfb (from DACP) meet at x1p, where rsh pulls the node down to VSS and c1 integrates the current difference. r2 carries x1p on to x2p, which is the port OUTP, and rz in series with c2 adds the zero that keeps the loop from ringing. The n side mirrors it. c1 sits between x1p and x1n and c2 between zp and zn, so each floating C looks like 2C to ground for the differential signal. A one on BS drives DACP to VSS and DACN to VREF, which pulls x1p down and closes the loop with negative feedback.

Ports, in netlist order, are INP INN DACP DACN OUTP OUTN VSS. The internal nodes are x1p, x1n, zp and zn. Instantiated as xlf, the top-level decks reach them as xlf.x1p, xlf.x1n, xlf.zp and xlf.zn. x2p and x2n are not separate nets inside the cell, because they are the ports OUTP and OUTN, so a deck sets them on whatever top-level nets it connects to those ports. For a balanced start all six sit at the 0.30 V common mode with no differential charge.

## Values

| Element | Value | Device | Geometry | Model value at typical |
|---|---|---|---|---|
| rin, rfb | 600 kΩ | rppd, body on VSS | w 0.5 µm, l 58.37 µm, b 19 | 599.98 kΩ |
| rsh | 360 kΩ | rppd | w 0.5 µm, l 58.39 µm, b 11 | 360.02 kΩ |
| r2 | 600 kΩ | rppd | w 0.5 µm, l 58.37 µm, b 19 | 599.98 kΩ |
| rz | 30 kΩ | rppd | w 0.5 µm, l 58.80 µm, b 0 | 29.999 kΩ |
| c1 | 30 pF floating | 4 cap_cmim | w = l = 70.66 µm each | 7.5006 pF each |
| c2 | 30 pF floating | 4 cap_cmim | w = l = 70.66 µm each | 7.5006 pF each |

Each floating capacitor has two halves of two devices. In c1, C1 and C2 have their c0 plate on x1p and C3 and C4 have it on x1n, and c2 repeats the pattern on zp and zn. One cap_cmim is held to 8 pF and 5625 µm², so a 15 pF half needs two devices. In all the cell holds 60.0 pF of cap_cmim and 4.38 MΩ of rppd. Every rppd segment is about 58.4 µm long, with odd b or none, to avoid the kit's broken PCells.

The rppd lengths are set from the model, not from the symbol's R= annotation. The model reads 1.2 % lower than the symbol's formula, which matches its 6 nm width offset being applied twice (in the subcircuit and again as xw in the model card). The model values above come from a hand ngspice op run at res_typ and 27 C, with 0.1 V across each netlisted device.

The cap_cmim model has no bottom-plate capacitance. To stand in for it and for routing, the schematic places 120 fF of cap_cpara on each of x1p, x1n, zp and zn, and 10 fF on OUTP and OUTN. This load is estimated, not extracted. It is two Metal5 plates of about 50 fF each (Magic's area and fringe figures for Metal5 over substrate) plus wire.

## How the values were chosen

The values come from `python3 scripts/choose_lf.py`, a behavioural loop written in numpy. It discretises the differential half circuit exactly and decides on x2 at each CLK rise with an ideal comparator. The DAC (±1.0 V differential, with 225 Ω of on-resistance added to rfb) switches 3 ns after CLK fall and holds for a full period. The spectrum follows the model bench (2^16 cycles after 4096, a tone at bin 32, Hann window), with a fixed seed, and the whole script runs in about 9 s. Every figure in this section is from that script, not from transistors.

A dither of 20 µV rms is added at the comparator. Without it the bitstream locks into a pattern that repeats with the tone, and the in-band noise reads anywhere from 1 µV to 340 µV depending on the fourth digit of the amplitude. Each figure is the mean power of six dither draws, and draws still differ by about ±15 %.

We started from the first cut and changed one thing at a time. Values in the first column are in the order rin (= rfb), rsh, c1, c2, r2, rz. The table gives the in-band noise at ff_1v32_m40 with a -3 dBFS sine, alone ("quant") and with 0.4 mV rms of comparator noise ("+comp"), and the resistor noise at ss_1v08_125.

| Step | τ1·τp2 (s²) | With the legs (s²) | cap_cmim | rppd | quant (µV) | +comp (µV) | Resistors (µV) |
|---|---|---|---|---|---|---|---|
| First cut (200k, 120k, 30p, 30p, 600k, 17k) | 2.2e-10 | 1.2e-10 | 60 pF | 2.27 MΩ | 423 | 363 | 33.0 |
| c1 42 pF, c2 18 pF, rz 30 kΩ | 1.9e-10 | 1.0e-10 | 60 pF | 2.30 MΩ | 533 | 471 | 33.0 |
| r2 900 kΩ, rz 30 kΩ | 3.3e-10 | 1.8e-10 | 60 pF | 2.90 MΩ | 116 | 306 | 40.1 |
| rin, rfb 400 kΩ, rsh 240 kΩ, rz 30 kΩ | 4.4e-10 | 2.4e-10 | 60 pF | 3.34 MΩ | 180 | 275 | 34.5 |
| Chosen (600k, 360k, 30p, 30p, 600k, 30k) | 6.6e-10 | 3.6e-10 | 60 pF | 4.38 MΩ | 188 | 223 | 35.9 |
| Chosen, with both capacitors doubled | 2.7e-9 | 1.4e-9 | 120 pF | 4.38 MΩ | 53 | 159 | 37.0 |

The in-band gain of this loop is flat, because both poles sit near or above the band edge and the DC gain from the input to x1 is only 0.273. The noise therefore goes roughly as Gtot / (c1·c2·r2) for a fixed zero frequency, where Gtot is the total conductance at x1. With the area held at 60 pF, moving capacitance from c2 to c1 only made it worse, since the product c1·c2 is largest when they are equal. Raising r2 helped the quantisation figure, but it also pulled the second pole into the band, so the comparator noise reached the input through less gain and the resistor noise hit 40 µV. Raising rin, rfb and rsh together lowers Gtot at the same ratio and the same 0.30 V common mode, and it costs only rppd area. So we took rin = rfb = 600 kΩ and rsh = 360 kΩ. In an exploratory sweep that the script does not keep, rz of 20, 30 and 40 kΩ gave the same total within the scatter, and we kept 30 kΩ, which puts the zero at 88 kHz. Any of these can be rerun with the script's --set option (for example `--set rz=20e3`).

Figures for the chosen values, from the same script:

| Figure | ff_1v32_m40 | tt_1v20_27 | ss_1v08_125 |
|---|---|---|---|
| Quantisation noise at -3 dBFS (µV rms, range of draws) | 181 (161 to 203) | 108 (89 to 128) | 77 (67 to 88) |
| In-band noise with 0.4 mV comparator noise, -3 dBFS (µV) | 208 | 196 | 173 |
| Peak SNDR with comparator noise, over -20 to -2 dBFS (dB) | 67.6 | 68.2 | 69.6 |
| Worst DC error, -0.8 to +0.8 V (% FS) | 0.11 | 0.08 | 0.06 |
| Longest run of equal bits at ±0.8 V | 10 | 10 | 10 |
| x1 and x2 peak at -3 dBFS (mV, differential) | 37, 2.8 | 30, 2.1 | 24, 1.5 |
| Resistor thermal noise, 1 Hz to 2.5 kHz (µV) | 24.4 | 29.4 | 35.9 |

The DC transfer follows 0.5 + Vin/2 within 0.11 % FS from -0.8 to +0.8 V, and the loop toggles normally at every point, so it is stable over that range. The error is odd in Vin and zero up to ±0.2 V. It comes from the comparator sampling the x2 ripple at one phase, whose shape changes with the density. The gain from the input to x1 is 0.273 at DC. From x1 to the comparator input it is 1.000 at DC, 0.973 at 1 kHz and 0.860 at 2.5 kHz. The x1 common mode is 0.300 V with a 0.6 V input common mode and a DAC mid level of 0.5 V. The τ1·τp2 rule gives 6.6e-10 s² at typical before the legs and 3.6e-10 s² with them, against 1.9e-10 s².

The quantisation line of 60 µV at ff_1v32_m40 is not met. This loop gives about 180 µV within 60 pF and 5 MΩ, and it reaches 53 µV only with 120 pF. The τ1·τp2 rule does not predict it, because the first cut already passes the rule yet gives about 420 µV. In this behavioural loop the comparator's 0.4 mV adds roughly 100 to 160 µV in band, against 75 µV in the budget, and dominates the total. The peak SNDR from quantisation and comparator noise alone is 67.6 dB at the worst corner, so the specification's 66 dB row has about 1.6 dB left for resistor noise (24 to 36 µV) and distortion. The 72 dB stretch row is out of reach with these passives.

## Checks on the schematic

`signoff sim signoff/binmod.toml lf_noise --corner C` runs a .noise analysis of binmod_lf with the real binmod_dac holding a one (Q high, so DACP is at VSS and DACN at VREF). The inputs are fed through 1 kΩ a side at 0.6 V, VREF through 10 Ω, and each output carries 5 fF of comparator gate. OUTP-OUTN is referred to the differential input and integrated from 1 Hz to 2.5 kHz. These are .noise estimates of the schematic. They include the rppd flicker noise at this static bias, which differs from the switching DAC's.

| Corner | noise_nv (input-referred rms, nV) | x1 common mode (V) |
|---|---|---|
| tt_1v20_27 | 28 799 | 0.2999 |
| ss_1v08_125 | 35 271 | 0.2999 |
| ss_1v08_m40 | 26 605 | 0.2999 |
| ff_1v32_m40 | 23 914 | 0.2998 |

Every corner is under the 40 µV resistor line. The three corners that the script also covers agree with its thermal estimate within about 2 %.

Each rppd's noise was checked once by hand. All ten netlisted rppd lines were copied into a deck, each alone from its own node to ground and driven by an AC current source. At each corner's res section and temperature, the .noise density at 1 kHz was compared with 4kT·R, where R came from an AC run. The ratio was 1.000 for every device at all four corners, with R of 600.0, 673.5, 653.6 and 534.8 kΩ (rin) at tt_1v20_27, ss_1v08_125, ss_1v08_m40 and ff_1v32_m40. No rppd is silent or wrong.

A hand AC run of binmod_lf with the static DAC gave a gain from the input to x1 of 0.2728 at 1 Hz, and from x1 to OUTP-OUTN of 0.8595 at 2.5 kHz (tt_1v20_27), 0.9025 (ff_1v32_m40) and 0.8061 (ss_1v08_125). These agree with the script, which also confirms the floating capacitor orientation and values.

## DAC and clock buffer

benches/dac_clk.sp measures the DAC driver's on-resistance by AC at DACP and DACN of two static DACs (Q high and Q low) on a stiff reference, each loaded by a loop filter. It also times a third DAC, driven by Q and QB edges of 100 ps through 200 Ω, and the clock buffer, driven by a 2 MHz clock with 1 ns edges through 100 Ω, with 10 fF on CKE and on CKL. The figures below are from `signoff sim signoff/binmod.toml dac_clk --corner C` on the schematic.

| Corner | NMOS on (Ω) | PMOS on (Ω) | Worst, share of 600 kΩ | DAC delay (ns) | Rise-fall skew (ps) |
|---|---|---|---|---|---|
| tt_1v20_27 | 224.7 | 230.3 | 0.038 % | 0.18 | -65 |
| ss_1v08_125 | 287.3 | 293.1 | 0.049 % | 0.22 | -49 |
| ss_1v08_m40 | 237.1 | 259.9 | 0.043 % | 0.23 | -59 |
| ff_1v32_m40 | 195.4 | 170.8 | 0.033 % | 0.15 | -63 |

The driver is now 4 µm NMOS (ng 2) against 11 µm PMOS (ng 4). The P and N sides match within 25 Ω at every corner. Because DACP and DACN always have one of each on, the difference mostly moves the common mode, not the transfer. The skew is the difference between the delay to a rising and to a falling output, from Q at VDD/2 to the output at VREF/2, and it stays far under 1 ns.

| Corner | CLK to CKE rise, fall (ps) | CLK fall to CKL rise (ps) | CKE rise, fall 10-90 % (ps) | CKL rise, fall 10-90 % (ps) |
|---|---|---|---|---|
| tt_1v20_27 | 269, 210 | 256 | 106, 80 | 54, 56 |
| ss_1v08_125 | 366, 294 | 363 | 139, 103 | 80, 88 |
| ss_1v08_m40 | 421, 359 | 425 | 120, 85 | 71, 77 |
| ff_1v32_m40 | 200, 141 | 172 | 81, 66 | 38, 40 |

The clock buffer's edges are under 140 ps into its loads at every corner, so its sizes are unchanged. CKL rises 30 to 70 ps after CKE falls, which is harmless because the NAND latch holds through reset.

## Not run here

The noise and SNDR figures above are from the behavioural script with an ideal comparator, and the loop-filter figures from the schematic. Nothing was laid out or extracted. The modulator and comparator runs are described in the notes on the modulator and the comparator core.

## Design failures met

- The DAC and clock-buffer netlists listed their ports as VREF VSS Q QB DACP DACN and VDD VSS CLK CKE CKL, because xschem orders them by the pin instances in the file. The first lf_noise run, instantiated in the planned order, left DACP and DACN floating at 0.22 V. The pin instances were reordered, and the netlists now read Q QB DACP DACN VREF VSS and CLK CKE CKL VDD VSS.
- The first-cut DAC driver sizes took w as the finger width, but w is the total width. They gave 504 Ω (NMOS) and 1107 Ω (PMOS) at typical and 1449 Ω at ss_1v08_125, with 800 Ω between them. The driver was resized to 4 µm and 11 µm.
- The first on-resistance runs shared the 10 Ω VREF source between two probed DACs, which added 20 Ω to each PMOS figure. The static DACs now sit on a stiff reference of their own.
- The first cut of the filter gives about 420 µV of quantisation noise at ff_1v32_m40 in the behavioural loop, seven times the line. The resistors were raised to 600 kΩ and 360 kΩ as described above, which brings it to about 180 µV. The rest needs more capacitance.
- The rppd lengths taken from the symbol's formula came out 1.2 % low in the model. They were recomputed from the model.
- A 15 pF half of c1 or c2 exceeds the largest single cap_cmim (8 pF, 5625 µm²), so each half is two devices.
- Without dither the behavioural loop's in-band noise depended on the fourth digit of the amplitude. A 20 µV dither and six draws per figure fixed it.

## For the top level

- Set .ic on xlf.x1p, xlf.x1n, xlf.zp and xlf.zn (and the nets on OUTP and OUTN) at 0.30 V. The slow pole is (r2 + rz)·2c2, about 38 µs or 76 cycles at typical.
- With rsh in place, a comparator offset reaches the input divided by 0.273, so 2 mV moves the density by 0.36 % FS (checked in the behavioural loop), not 0.2 %.
- The comparator noise is the largest in-band term, and 0.4 mV rms a decision leaves little margin on the 66 dB row.
- The DAC draws about 1.2 µA from VREF with 600 kΩ feedback resistors, so about 1.2 µW at 1.0 V.
- With rin at 600 kΩ the bench's 1 kΩ source resistance costs 0.17 % of gain, or 0.03 % FS at 400 mV.
