# Real-number model

model/binmod_model.sv is the modulator as a differential half circuit. Every
voltage in it is half of the p-to-n difference, so each floating capacitor
counts as 2C to the virtual ground, and the grounded parasitics add to that.
The two states are x1 (the c1 node) and z (the c2 node), and with the
comparator's input current neglected

    C1side dx1/dt = (vin/2 - x1)/rin + (dac - x1)/(rfb + Ron) - x1/rsh - (x1 - z)/(r2 + rz)
    C2side dz/dt  = (x1 - z)/(r2 + rz)
    x2            = z + rz (x1 - z)/(r2 + rz)

with C1side = 2 c1 + cp1, C2side = 2 c2 + cp2 and dac = ±VREF/2 (a one pulls
DACP low). The model integrates these with 32 Euler steps on each half of the
clock period, which is far below every time constant of the filter (the
shortest, rz with 2 c2, is 3.6 µs against 7.8 ns steps). On CLK rise the
comparator decides on 2 x2 - offset + noise. On CLK fall the flip-flop takes
the decision, if the comparator's delay is shorter than the high phase, and
the DAC switches to its new level after the clock-to-DAC delay, which the step
it falls in shares out exactly. The filter's own thermal noise and that of the
source enter as one Gaussian draw a period at the input, held, with a variance
of S/(2T) for the white density S. Noise comes from our own xorshift64*
generator and Box-Muller, so Icarus and Verilator give the same bits.

## Parameters at a corner

The model bench (`python3 scripts/model_bench.py model`, run by signoff as a
command bench) writes its own decks from signoff's header and cells at the
corner and fits every parameter from them.

| Parameter | Source |
|---|---|
| rin, rfb, rsh, r2, rz, c1, c2 | each device of binmod_lf simulated alone (10 mV across it about 0.30 V for R, 1 kHz AC for C), placed by the nets it joins, both halves averaged |
| cp1, cp2 | the grounded parasitics of binmod_lf plus the substrate capacitance of the resistors on x1 and z |
| Ron | dac_clk, mean of the four on-resistances |
| clock-to-DAC delays | loop_timing, CLK fall through the clock buffer, the flip-flop and the DAC to DACP at VREF/2, each direction |
| offset | comp_offset without mismatch |
| delay | comp_delay |
| comparator noise | comp_noise (a .noise estimate with the source resistance) |
| input noise | lf_noise over 1 Hz to 2.5 kHz (a .noise estimate) as a white density |

The model bench then checks that Icarus and Verilator give the same 2048 bits
at -6 dBFS, runs the amplitude sweep under Verilator (2^16 cycles after 4096,
tone at bin 19, 579.8 Hz, SNDR over 2.5 kHz with every harmonic in the sum,
Hann window) from -60 to 0 dBFS, and the DC sweep from -0.8 to +0.8 V in
50 mV steps (16384 cycles after 4096). It prints sndr_peak_db and
sweep_error_pct. binmod_meas/spectrum.py holds the SNDR measurement and its
tests are tests/test_spectrum.py.

Fitted on the extracted core with Magic's netlist (`signoff sim
signoff/binmod.toml model --corner C` at e229664):

| | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| rin, rfb, r2 (kΩ) | 599.9 | 673.5 | 653.6 | 534.8 |
| c1, c2 (pF) | 60.0 | 66.0 | 66.0 | 54.0 |
| Ron (Ω) | 228 | 290 | 248 | 183 |
| clock-to-DAC, one / zero (ns) | 2.58 / 2.25 | 4.15 / 3.71 | 4.34 / 3.91 | 1.69 / 1.43 |
| offset (mV) | 0.22 | 0.24 | 0.25 | 0.20 |
| delay (ns) | 2.09 | 2.68 | 3.52 | 1.50 |
| comparator noise (µV rms) | 105 | 114 | 167 | 95 |
| input noise (nV/√Hz) | 590 | 730 | 550 | 486 |
| peak SNDR (dB) | 74.6 at -3 dBFS | 72.1 at -3 dBFS | 71.4 at -6 dBFS | 74.8 at -3 dBFS |
| DC sweep, worst error (% FS) | 0.083 | 0.071 | 0.095 | 0.089 |

The SNDR of a single 2^16-point record scatters by about a decibel from one
amplitude to the next (tt: 73.0 dB at -6 dBFS, 74.3 at -5, 74.0 at -4), so the
peak is the best of the sweep. The sweeps ran at 297,000 to 492,000 cycles a
second on one thread under Verilator in the four runs above, which ran at once,
and each model bench took about 8 minutes of wall time, nearly all of it in
comp_offset and the other decks.

## The SNDR stretch row

The stretch row (72 dB, which gates nothing) is missed at ss_1v08_m40 alone,
at 71.5 dB in the CI run of b3be5ce. There the comparator's noise estimate is
167 µV a decision, against 95 to 114 µV at the other corners, which read 72.4
to 75.5 dB. No attempt at the stretch row was made in this work, so it stands
on signoff/pending with that figure. The comparator notes show what closing
it would cost: at ss_1v08_m40 its noise fell only from 189 to 175 µV (schematic)
between 17 and 18 times the first cut's widths, more slowly than the square
root of the scale, and the power at typical grows with the width.

## Planted fault

tests/faults/c2_small.patch enters the eight cap_cmim of c2 with l in
nanometres. The model bench then reads c2 as 105 fF (a thousandth of the area,
about 1/570 of the capacitance with the perimeter term), and the loop is left
with the first pole alone. On the schematic at tt_1v20_27 (`signoff sim
signoff/binmod.toml model --corner tt_1v20_27 --schematic` on a patched copy)
the peak SNDR fell to 52.5 dB and sndr_peak failed. The DC sweep still passed
at 1.36 % FS.

## Failures met

1. The first fixture deck read each device's current as `i(va)[0]`, which
   ngspice refuses for an operating point (indexing a scalar), so every value
   was missing and the bench stopped. The deck now reads `i(va)`.
2. The first SNDR measurement filled the DC and tone bins in at the mean of
   the band. A spectrum whose noise is mostly a harmonic (a tone with a
   -60 dB third harmonic) then read 59.63 dB instead of 59.96 dB, because the
   harmonic's power was spread into the filled bins too. DC is now left out,
   and the tone's three bins are filled in from the five noise bins on each
   side. A square-wave bitstream (9.54 dB, its third harmonic in band and its
   fifth out) is the test that holds it.
3. loop_timing counted BS's second rise as the one after the third CLK fall.
   At ss_1v08_m40 with the merged-finger netlist the operating point left the
   flip-flop's Q high, so BS had no first rise, the measure failed and the
   agreement bench stopped (`signoff sim signoff/binmod.toml agreement
   --corner ss_1v08_m40`). The deck now counts BS and DACP edges from the
   third CLK fall on.
4. A comment line in the model's testbench that began with the word
   Verilator was read by Verilator as a pragma (BADVLTPRAGMA), so the model
   did not compile and the model and agreement benches failed at every
   corner in a CI run of 0655e0a. The comment is reworded.
