# Loop filter

binmod_lf is the passive two-pole filter between the inputs, the feedback DAC and the comparator. On each side rin (from INP) and rfb (from DACP) meet at x1p, where rsh pulls the node down to VSS and c1 integrates the current difference. r2 carries x1p on to x2p, which is the port OUTP, and rz in series with c2 adds the zero that keeps the loop from ringing. The n side mirrors it. c1 sits between x1p and x1n and c2 between zp and zn, so each floating C looks like 2C to ground for the differential signal. A one on BS drives DACP to VSS and DACN to VREF, which pulls x1p down and closes the loop with negative feedback.

Ports, in netlist order, are INP INN DACP DACN OUTP OUTN VSS. The internal nodes are x1p, x1n, zp and zn. Instantiated as xlf, the top-level decks reach them as xlf.x1p, xlf.x1n, xlf.zp and xlf.zn. x2p and x2n are not separate nets inside the cell, because they are the ports OUTP and OUTN, so a deck sets them on whatever top-level nets it connects to those ports. For a balanced start all six sit at the 0.30 V common mode with no differential charge.

## Values

| Element | Value | Device | Geometry | Model value at typical |
|---|---|---|---|---|
| rin, rfb | 600 kΩ | 20 rppd unit strips in series, body on VSS | w 0.5 µm, l 58.80 µm, b 0 each | 599.99 kΩ |
| rsh | 360 kΩ | 12 unit strips | as rin | 359.99 kΩ |
| r2 | 600 kΩ | 20 unit strips | as rin | 599.99 kΩ |
| rz | 30 kΩ | 1 unit strip | as rin | 29.999 kΩ |
| c1 | 60 pF floating | 8 cap_cmim | w = l = 70.66 µm each | 7.5006 pF each |
| c2 | 60 pF floating | 8 cap_cmim | w = l = 70.66 µm each | 7.5006 pF each |

Each floating capacitor has two halves of four devices. In c1, C1 to C4 have their c0 plate on x1p and C5 to C8 have it on x1n, and c2 repeats the pattern with C9 to C16 on zp and zn. One cap_cmim is held to 8 pF and 5625 µm², so a 30 pF half needs four devices. In all the cell holds 120.0 pF of cap_cmim and 4.38 MΩ of rppd, within the 125 pF and 5 MΩ of the architecture's area budget.

Every resistor is a chain of one 30 kΩ unit, a straight rppd strip of 58.80 µm, so the layout can cut all of them from one strip and interleave them. The chains keep each role's value of the bent devices that came before (599.98 kΩ and 360.02 kΩ). Four more strips with both ends on VSS are the dummies at the ends of the row. cells/binmod_lf.sch is written by cells/binmod_lf.py, so a size is changed in the script and the schematic written again. The unit's length is set from the model, not from the symbol's R= annotation. The model reads 1.2 % lower than the symbol's formula, which matches its 6 nm width offset being applied twice (in the subcircuit and again as xw in the model card). The model values above are the model bench's fit at tt_1v20_27 (`signoff sim signoff/binmod.toml model --corner tt_1v20_27 --schematic`).

The cap_cmim model has no bottom-plate capacitance, and the schematic carries no wire load. The drawn filter's extraction brings both (Layout, below).

## How the values were chosen

The values come from `python3 studies/choose_lf.py`, a behavioural loop written in numpy. It discretises the differential half circuit exactly and decides on x2 at each CLK rise with an ideal comparator plus Gaussian noise. The DAC (±1.0 V differential, with 225 Ω of on-resistance added to rfb) switches 3 ns after CLK fall and holds for a full period. The spectrum follows the model bench: 2^16 cycles after 4096, a Hann window, and the tone at bin 19 (579.8 Hz), so that its second, third and fourth harmonics fall in the 2.5 kHz band and count as noise. Each figure is the mean power of several noise draws with a fixed seed, and the whole script runs in about 9 s. Every figure in this section is from that script, the behavioural loop, not from transistors.

We started from the first cut and changed one thing at a time. Values in the first column are in the order rin (= rfb), rsh, c1, c2, r2, rz. The table gives the in-band noise at ff_1v32_m40 with a -3 dBFS sine, with 20 µV of dither alone ("quant") and with 0.4 mV rms of comparator noise ("+comp", the first cut's level), and the resistor noise at ss_1v08_125. It comes from the current script, with the tone at bin 19.

| Step | τ1·τp2 (s²) | With the legs (s²) | cap_cmim | rppd | quant (µV) | +comp (µV) | Resistors (µV) |
|---|---|---|---|---|---|---|---|
| First cut (200k, 120k, 30p, 30p, 600k, 17k) | 2.2e-10 | 1.2e-10 | 60 pF | 2.27 MΩ | 495 | 518 | 33.0 |
| c1 42 pF, c2 18 pF, rz 30 kΩ | 1.9e-10 | 1.0e-10 | 60 pF | 2.30 MΩ | 806 | 681 | 33.0 |
| r2 900 kΩ, rz 30 kΩ | 3.3e-10 | 1.8e-10 | 60 pF | 2.90 MΩ | 701 | 364 | 40.1 |
| rin, rfb 400 kΩ, rsh 240 kΩ, rz 30 kΩ | 4.4e-10 | 2.4e-10 | 60 pF | 3.34 MΩ | 685 | 317 | 34.5 |
| 600k, 360k, 30p, 30p, 600k, 30k (the first modulator) | 6.6e-10 | 3.6e-10 | 60 pF | 4.38 MΩ | 464 | 290 | 35.9 |
| The same with 60p, 60p and rz 15 kΩ | 2.6e-9 | 1.4e-9 | 120 pF | 4.35 MΩ | 78 | 231 | 36.6 |
| Chosen (600k, 360k, 60p, 60p, 600k, 30k) | 2.7e-9 | 1.4e-9 | 120 pF | 4.38 MΩ | 214 | 202 | 37.0 |

With the tone at bin 19 and only 20 µV of dither, the "quant" column is dominated by tones and harmonics that lock to the input, and it moves by a factor of three between neighbouring candidates. A real comparator's noise breaks those patterns, so the "+comp" column and the per-corner figures below are the ones to read.

The in-band gain of this loop is flat, because both poles sit near or above the band edge and the DC gain from the input to x1 is only 0.273. The noise therefore goes roughly as Gtot / (c1·c2·r2) for a fixed zero frequency, where Gtot is the total conductance at x1. Moving capacitance from c2 to c1 made it worse, since the product c1·c2 is largest when they are equal. Raising r2 helped quantisation but pulled the second pole into the band, so the comparator noise reached the input through less gain and the resistor noise reached 40 µV. Raising rin, rfb and rsh together lowers Gtot at the same ratio and the same 0.30 V common mode. With 30 pF each and the first comparator's 0.4 mV, the first modulator was projected at about 68 dB. Doubling both capacitors to 60 pF floating uses the area budget and gives the loop four times the c1·c2 product. rz of 15, 20 and 30 kΩ were tried at 60 pF (`--set c1=60e-12 c2=60e-12 rz=...`), and 30 kΩ gave the lowest in-band noise with 0.4 mV of comparator noise (202 µV against 231 µV at 15 kΩ in the table above), so rz stays 30 kΩ and the zero moves to 44 kHz.

Figures for the chosen values, from the same script, with each corner's comparator noise from comp_noise on the scaled schematic core (`signoff sim signoff/binmod.toml comp_noise --corner C`; comparator notes):

| Figure | ff_1v32_m40 | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 |
|---|---|---|---|---|
| Comparator noise a decision, comp_noise (µV rms) | 97 | 110 | 118 | 175 |
| In-band noise and distortion at -3 dBFS (µV rms) | 104 | 84 | 79 | 112 |
| Projected peak SNDR, -20 to -2 dBFS (dB) | 74.8 | 75.8 | 76.0 | 73.0 |
| Level of the peak (dBFS) | -6 | -4 | -3 | -4 |
| Worst DC error, -0.8 to +0.8 V (% FS) | 0.04 | 0.03 | 0.02 | 0.02 |
| Longest run of equal bits at ±0.8 V | 10 | 11 | 11 | 11 |
| x1 and x2 peak at -3 dBFS (mV, differential) | 19, 1.2 | 15, 0.9 | 12, 0.8 | 13, 0.8 |
| Resistor thermal noise, 1 Hz to 2.5 kHz (µV) | 24.7 | 29.9 | 37.0 | 27.8 |

The behavioural loop projects 73.0 dB at the worst corner, ss_1v08_m40, against the specification's 66 dB and its 72 dB stretch. The projection leaves out the resistor noise (25 to 37 µV, which costs at most about 0.5 dB at 112 µV), the comparator's kickback and the rppd nonlinearity. The model bench will carry the SNDR row. The DC transfer follows 0.5 + Vin/2 within 0.04 % FS from -0.8 to +0.8 V, and the loop toggles normally at every point, so it is stable over that range. The gain from the input to x1 is 0.273 at DC. From x1 to the comparator input it is 1.000 at DC, 0.904 at 1 kHz and 0.645 at 2.5 kHz. The x1 common mode is 0.300 V with a 0.6 V input common mode and a DAC mid level of 0.5 V.

## Checks on the schematic

`signoff sim signoff/binmod.toml lf_noise --corner C` runs a .noise analysis of binmod_lf with the real binmod_dac holding a one (Q high, so DACP is at VSS and DACN at VREF). The inputs are fed through 1 kΩ a side at 0.6 V, VREF through 10 Ω, and each output carries 5 fF of comparator gate. OUTP-OUTN is referred to the differential input and integrated from 1 Hz to 2.5 kHz. These are .noise estimates of the schematic. They include the rppd flicker noise at this static bias, which differs from the switching DAC's.

| Corner | noise_nv (input-referred rms, nV) | x1 common mode (V) |
|---|---|---|
| tt_1v20_27 | 29 492 | 0.2999 |
| ss_1v08_125 | 36 484 | 0.2999 |
| ss_1v08_m40 | 27 472 | 0.2999 |
| ff_1v32_m40 | 24 311 | 0.2998 |

These are from the 60 pF filter. Every corner is under the 40 µV resistor line, and each agrees with the script's thermal estimate within about 2 %.

Each rppd's noise was checked once by hand, on the bent devices of that schematic. All ten netlisted rppd lines were copied into a deck, each alone from its own node to ground and driven by an AC current source. At each corner's res section and temperature, the .noise density at 1 kHz was compared with 4kT·R, where R came from an AC run. The ratio was 1.000 for every device at all four corners, with R of 600.0, 673.5, 653.6 and 534.8 kΩ (rin) at tt_1v20_27, ss_1v08_125, ss_1v08_m40 and ff_1v32_m40. No rppd is silent or wrong.

A hand AC run of binmod_lf with the static DAC gave a gain from the input to x1 of 0.2728 at 1 Hz, and from x1 to OUTP-OUTN of 0.8595 at 2.5 kHz (tt_1v20_27), 0.9025 (ff_1v32_m40) and 0.8061 (ss_1v08_125). These agree with the script, which also confirms the floating capacitor orientation and values.

## Layout

layout/binmod_lf.tcl draws the filter in Magic (`make layout`), and like the core's script it takes every size from build/binmod_lf.spice: the strip's w and l, the number of units in each chain and each cap_cmim's w and l. The cell is 299.94 × 304.64 µm, 91 374 µm², with 120 pF of cap_cmim and 4.38 MΩ of rppd.

The sixteen cap_cmim units fill a 4 × 4 array, and the resistor row lies under its lowest row, so the resistors cost no area of their own. The rows are c1, c2, c2 and c1 from the south. In each row the two halves alternate (top plate on p, then on n), and rows 2 and 3 start with the other half, so both halves of c1 and of c2 have their centroid at the middle of the array. Rows 0 and 1 face channel A between them and rows 2 and 3 channel B. Each unit reaches its channel with a TopMetal1 tab from its top plate and a Metal5 tab from its bottom plate, and four Metal4 buses in each channel (x1p, x1n, zp, zn) carry them to Metal5 spines, x1p and x1n at the east edge and zp and zn at the west edge. The spines come down to the resistor row's tracks.

The row holds 150 straight strips at a 1.2 µm pitch, west to east: two dummies, rsh matched p against n (p n n p, three times) with rz p and rz n in its middle and three more p n n p, then rin, rfb and r2 of both sides in ten mirrored blocks of twelve (rin p, rfb p, r2 p, rin n, rfb n, r2 n and back), then two dummies. Each of the six long chains then has its centroid at the middle of the blocks, so every side's rfb/rin ratio and the p and n sides share a centroid. A chain runs west to east and its units meet at alternate ends, so both ends of a chain of even count are at the bottom. Every strip end reaches a horizontal Metal3 track by a via and a Metal2 stub, with 14 tracks under the row and 6 over it, packed by the left-edge rule. A ring of ptap surrounds the row, and its south side is the VSS rail along the whole south edge. The filter has no N+ diffusion, so LU.b has nothing to measure.

| Port | Layer | Edge | Position from the lower-left corner (µm) | Pad |
|---|---|---|---|---|
| INP | Metal2 | east | x 298.44 to 299.94, y 8.40 | 1.5 × 0.6 µm, a via down from its Metal3 track |
| INN | Metal2 | east | x 298.44 to 299.94, y 6.00 | as INP |
| DACP | Metal4 | south | x 278.94, y 0 | 0.6 µm wide, from the edge up to its Metal3 track |
| DACN | Metal4 | south | x 281.34, y 0 | as DACP |
| OUTP | Metal4 | south | x 108.00, y 0 | as DACP |
| OUTN | Metal4 | south | x 110.40, y 0 | as DACP |
| VSS | Metal1 | south | y 0 to 1.0, the whole width | ptap rail |

Positions are the centres of the pads. OUTP and OUTN run on neighbouring tracks 0.6 µm apart (157 and 152 µm of Metal3), and each drops to the south edge on 7.2 and 6.6 µm of Metal4.

Magic writes rppd without EXTBlock, and it writes the pSD between strips this close in the parent cell while it leaves the strip cells without any. The script therefore writes a flat GDS, and scripts/add_extblock.py (run by the GDS target) adds EXTBlock over each resistor's poly and the pSD around it.

### Results

`signoff run signoff/binmod_lf.toml -j 2` at 95ae006 ends SIGNOFF PASS: KLayout's DRC, netgen's LVS, Magic's extraction and lf_noise on the extracted filter. `make rules` passes on the filter as well. Netgen matched the dummies with both ends on VSS and the series units as drawn, so neither the floating cap_cmim halves nor the strips needed any special handling in LVS.

| Corner | lf_noise, extracted filter (µV) | x1 common mode (V) |
|---|---|---|
| tt_1v20_27 | 29.50 | 0.2998 |
| ss_1v08_125 | 36.48 | 0.2998 |
| ss_1v08_m40 | 27.48 | 0.2998 |
| ff_1v32_m40 | 24.33 | 0.2998 |

The extraction holds 2.77 pF of wiring capacitance. The model bench reads it role by role: it sums the series units of each chain (their inner nets join nothing but capacitance), drops the dummies and adds every capacitance other than c1 and c2 to the ground term of the x1 or z node it loads. tests/test_lf_reader.py holds that reading on an extraction-style netlist in tests/cases/lf_extracted. At tt_1v20_27 it fits c1 = 60.18 pF and c2 = 60.16 pF, because 172 fF and 156 fF of plate-to-plate capacitance join each floating pair, with 0.76 pF to ground at x1 and 0.24 pF at z for each side. The schematic without wire loads gives 60.00 pF, 0.20 pF and 0.003 pF. The ground capacitances of the two sides differ by up to 20 fF (x1p 216 fF, x1n 198 fF, zp 191 fF, zn 210 fF of wire to VSS), and x1n couples 32 fF to zp against 11 fF from x1p to zn, each about 0.05 % of the 60 pF or less.

The model bench on the drawn filter (`signoff sim signoff/binmod.toml model --corner C` at 95ae006, extracted core and extracted filter) against the schematic filter with its estimated wire loads on the extracted core (CI's run of f909abc, model notes):

| Figure (model, four-seed mean) | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| Peak SNDR, drawn filter (dB) | 75.90 at -3 dBFS | 74.92 at -3 dBFS | 73.49 at -4 dBFS | 75.00 at -6 dBFS |
| Peak SNDR, seed 1 alone, drawn filter (dB) | 76.04 | 74.74 | 72.70 | 75.57 |
| Peak SNDR, schematic filter, CI's run of f909abc (dB) | 75.69 | 74.80 | 73.34 | 74.83 |
| DC sweep, worst error, drawn filter (% FS) | 0.071 | 0.049 | 0.101 | 0.077 |

With every block on its schematic (`--schematic`, at f034ee3) the bench gives 75.65 dB at -2 dBFS at tt_1v20_27, against 75.90 dB with the drawn filter and the extracted core. The drawn filter moves the peak by no more than the scatter between seeds, and every corner stays over the 72.5 dB target.

### Planted c2 fault

tests/faults/c2_small.patch enters the eight units of c2 as 2.21 µm squares, 1/32 of their side. The script draws them from the netlist in the same slots, with short legs to the same tabs, and the extraction holds eight 2.21 µm cap_cmim (LVS passes on the faulted layout). The model bench then fits c2 at 102 to 114 fF, about 1/550 of 60 pF with the perimeter term. Its build in binmod.toml is `make netlist layout pex`, and it must fail sndr_peak. In a copy of 95ae006 with the patch applied, built that way, `signoff sim signoff/binmod.toml model --corner C` gives:

| Corner | c2 fitted (fF) | Peak SNDR, four-seed mean (dB) | Seed 1 alone (dB) | DC sweep, worst error (% FS) | sndr_peak (66 dB) |
|---|---|---|---|---|---|
| tt_1v20_27 | 108.0 | 53.81 at -4 dBFS | 53.94 | 1.13 | missed, so caught |
| ss_1v08_125 | 113.8 | 59.54 at -3 dBFS | 58.87 | 1.01 | missed, so caught |
| ss_1v08_m40 | 113.8 | 59.61 at -3 dBFS | 59.75 | 1.04 | missed, so caught |
| ff_1v32_m40 | 102.1 | 55.53 at -4 dBFS | 54.65 | 1.56 | missed, so caught |

The loop keeps working with the first pole alone, so the DC sweep still passes the stability row, and only sndr_peak catches the fault.

## DAC and clock buffer

benches/dac_ron.sp measures the DAC driver's on-resistance by AC at DACP and DACN of two static DACs (Q high and Q low) on a stiff reference, each loaded by a loop filter. benches/dac_clk.sp times a third DAC, driven by Q and QB edges of 100 ps through 200 Ω, and the clock buffer, driven by a 2 MHz clock with 1 ns edges through 100 Ω, with 10 fF on CKE and on CKL. The figures below are from `signoff sim signoff/binmod.toml dac_clk --corner C` on the schematic, before the on-resistance moved to its own deck, which the model bench runs without the 1.2 µs transient of the edges.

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

The noise and SNDR figures above are from the behavioural script with an ideal comparator plus Gaussian noise, and the loop-filter figures in "Checks on the schematic" from the schematic with the estimated wire loads it had then (240 fF on each of x1p, x1n, zp and zn). The drawn filter's figures are in the Layout section. The DAC and clock-buffer tables above are from the first modulator's runs, on their schematics, before the clock buffer got its evaluate pulse. The drawn DAC and clock buffer and their figures on their extractions are in the layout notes, the evaluate pulse on the extracted core and clock buffer in the comparator notes, and the DAC's figures at the crossings in the crossing notes.

## Design failures met

- The DAC and clock-buffer netlists listed their ports as VREF VSS Q QB DACP DACN and VDD VSS CLK CKE CKL, because xschem orders them by the pin instances in the file. The first lf_noise run, instantiated in the planned order, left DACP and DACN floating at 0.22 V. The pin instances were reordered, and the netlists now read Q QB DACP DACN VREF VSS and CLK CKE CKL VDD VSS.
- The first-cut DAC driver sizes took w as the finger width, but w is the total width. They gave 504 Ω (NMOS) and 1107 Ω (PMOS) at typical and 1449 Ω at ss_1v08_125, with 800 Ω between them. The driver was resized to 4 µm and 11 µm.
- The first on-resistance runs shared the 10 Ω VREF source between two probed DACs, which added 20 Ω to each PMOS figure. The static DACs now sit on a stiff reference of their own.
- The first cut of the filter gives about 420 µV of quantisation noise at ff_1v32_m40 in the behavioural loop, seven times the line. The resistors were raised to 600 kΩ and 360 kΩ as described above, which brings it to about 180 µV. The rest needs more capacitance.
- The rppd lengths taken from the symbol's formula came out 1.2 % low in the model. They were recomputed from the model.
- A 15 pF half of c1 or c2 exceeds the largest single cap_cmim (8 pF, 5625 µm²), so each half is two devices.
- Without dither the behavioural loop's in-band noise depended on the fourth digit of the amplitude. A 20 µV dither and six draws per figure fixed it.
- Magic's cap_cmim generator stops at 30 µm a side. With its limit raised, the TopMetal1 over a 70.66 µm MIM broke Magic's slot rule (Slt.c, 40 errors), which the kit's own deck waives over MIM. The script now paints each unit itself, with the top plate contact in three strips under 30 µm.
- TopMetal1 tabs that left a unit over the MIM's 0.2 µm rim counted as unrelated metal in Magic's MIM.e (24 errors), and TopMetal1 painted over the plate contact cut it. The contact now reaches the rim under each tab with 0.6 µm to spare on each side, and a unit is painted after its tabs.
- The rppd generator's own via pads broke Metal2's minimum area (900 errors). The strips are generated without vias and the script draws its own.
- The first GDS had no EXTBlock, so signoff's LVS saw no resistor, the extraction had no rppd and lf_noise read 526 to 688 µV. EXTBlock added in the top cell did not help, because Magic reads its layers cell by cell, and KLayout found 596 EXTB.c errors, because Magic had written the pSD of the close strips in the parent cell only. The GDS is now written flat, and add_extblock.py covers each resistor's poly and pSD.
- In the first faulted layout the 2.21 µm units of c2 grew to 3.2 µm wide, because the rim contact under their tab was wider than the unit, and LVS failed on their area. A unit narrower than that contact now has its contact over the whole MIM.
- The input ports were first the ends of their 0.3 µm tracks, narrower than the 0.5 µm that the floorplan asks of a pad, and the x1 spines' vias left no room to widen them. They now leave on Metal2 pads 0.6 µm wide.
- With the tone moved to bin 19, the dither-only figures of the behavioural loop rose from about 50 to 215 µV at ff_1v32_m40 for the chosen values, because tones and harmonics that lock to the input now fall in band. The comparator's own noise breaks them up, so the filter is judged on the figures with each corner's comparator noise.

## For the top level

- Set .ic on xlf.x1p, xlf.x1n, xlf.zp and xlf.zn (and the nets on OUTP and OUTN) at 0.30 V. The slow pole is (r2 + rz)·2c2, about 76 µs or 151 cycles at typical, so the balanced start matters more than before.
- With rsh in place, a comparator offset reaches the input divided by 0.273, so 2 mV moves the density by 0.36 % FS (checked in the behavioural loop), not 0.2 %.
- The comparator noise is the largest in-band term, and 0.4 mV rms a decision leaves little margin on the 66 dB row.
- The DAC draws about 1.2 µA from VREF with 600 kΩ feedback resistors, so about 1.2 µW at 1.0 V.
- With rin at 600 kΩ the bench's 1 kΩ source resistance costs 0.17 % of gain, or 0.03 % FS at 400 mV.
