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
| rin, rfb, rsh, r2, rz, c1, c2 | each device of binmod_lf's netlist simulated alone (10 mV across it about 0.30 V for R, 1 kHz AC for C), placed by the nets it joins, both halves averaged. On the drawn filter that netlist is Magic's extraction: each role is a chain of 30 kΩ unit strips whose inner nets join nothing but capacitance, so the chain's units add up, a strip with both ends on one net is a dummy and is dropped, and every capacitance between x1p and x1n (or zp and zn) counts in c1 (or c2) |
| cp1, cp2 | every other capacitance of binmod_lf, each on the x1 or z node that it loads (an inner net of a chain loads the chain's x1 or z end), plus the substrate capacitance of the resistors on x1 and z |
| Ron | dac_ron, mean of the four on-resistances |
| clock-to-DAC delays | loop_timing, CLK fall through the clock buffer, the flip-flop and the DAC to DACP at VREF/2, each direction |
| offset | comp_offset without mismatch |
| delay | comp_delay |
| comparator noise | comp_noise (a .noise estimate with the source resistance) |
| input noise | lf_noise over 1 Hz to 2.5 kHz (a .noise estimate) as a white density |

The model bench then checks that Icarus and Verilator give the same 2048 bits
at -6 dBFS for seed 1, runs the amplitude sweep under Verilator (2^16 cycles
after 4096, tone at bin 19, 579.8 Hz, SNDR over 2.5 kHz with every harmonic in
the sum, Hann window) from -60 to 0 dBFS, and the DC sweep from -0.8 to +0.8 V
in 50 mV steps (16384 cycles after 4096). binmod_meas/spectrum.py holds the
SNDR measurement and its tests are tests/test_spectrum.py.

The amplitude sweep runs four times, once for each noise seed (SEED = 1 to 4,
one Verilator build each), and sndr_peak_db is the highest point of the mean
SNDR in decibels over the four seeds. A single 2^16-point record scatters by
about a decibel from one amplitude to the next, so the best of 15 single runs
is biased by that scatter. The bench also prints the peak of seed 1 alone as
sndr_peak_single_db, with its level in sndr_peak_single_dbfs. sndr.csv has the
mean in sndr_db and each seed in sndr_seed1_db to sndr_seed4_db, and
peak_spectrum.csv is seed 1's record at the level of the mean's peak. The DC
sweep runs at seed 1. The four sweeps add about 10 s to a bench that takes 5 to
8 minutes, nearly all of it in comp_offset and the other decks.

Fitted on the extracted core with Magic's netlist, at the eighteenfold
comparator (`signoff sim signoff/binmod.toml model --corner C`):

| | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| rin, rfb, r2 (kΩ) | 600.0 | 673.4 | 653.6 | 534.8 |
| c1, c2 (pF) | 60.0 | 66.0 | 66.0 | 54.0 |
| Ron (Ω) | 228 | 290 | 248 | 183 |
| clock-to-DAC, one / zero (ns) | 2.58 / 2.25 | 4.15 / 3.71 | 4.34 / 3.91 | 1.69 / 1.43 |
| offset (mV) | 0.22 | 0.24 | 0.25 | 0.20 |
| delay (ns) | 2.09 | 2.67 | 3.52 | 1.50 |
| comparator noise (µV rms) | 105 | 114 | 167 | 95 |
| input noise (nV/√Hz) | 590 | 730 | 550 | 486 |
| peak SNDR, mean of four seeds (dB) | 74.88 at -4 dBFS | 73.58 at -4 dBFS | 72.42 at -4 dBFS | 74.41 at -6 dBFS |
| peak SNDR, seed 1 alone (dB) | 75.47 at -4 dBFS | 72.39 at -3 dBFS | 71.50 at -4 dBFS | 75.03 at -3 dBFS |
| DC sweep, worst error (% FS) | 0.083 | 0.071 | 0.095 | 0.089 |

The single-run peaks repeat the SNDR records of the last CI run to the third
decimal, because seed 1 is the seed of the single-run bench. The same bench on
the schematic (`--schematic`) gives these peaks:

| | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| clock-to-DAC, one / zero (ns) | 0.72 / 0.69 | 1.01 / 1.01 | 1.07 / 1.08 | 0.51 / 0.47 |
| comparator noise (µV rms) | 110 | 118 | 175 | 97 |
| peak SNDR, mean of four seeds (dB) | 75.38 at -4 dBFS | 75.08 at -3 dBFS | 73.08 at -5 dBFS | 74.47 at -5 dBFS |
| peak SNDR, seed 1 alone (dB) | 75.92 at -5 dBFS | 75.00 at -4 dBFS | 72.99 at -5 dBFS | 75.22 at -1 dBFS |

At ff_1v32_m40 the schematic figures come from the four-seed bench itself. At
the other three corners the schematic runs were made with the single-seed
bench, and the four-seed peak was taken from their fitted parameters with
studies/model_noise.py (below), which builds and sweeps the model with the
bench's own functions. Its seed 1 repeats the bench's single-run peak exactly.

## What holds the peak at ss_1v08_m40

At ss_1v08_m40 the in-band floor at -60 dBFS is -78.9 dBFS on the extracted
core (four-seed mean), but the peak sits 2.5 dB under the line that this floor
would give at -4 dBFS. On the schematic the floor is -78.3 dBFS and the curve
leaves its line above -5 dBFS. We reran the sweep with the parameters of one
corner's model bench and one change at a time (`python3 studies/model_noise.py RUN --out DIR` with
`--comparator F`, `--source F` or `--set KEY=VALUE`). The script reads the
bench's parameters.json and runs the four-seed sweep. These are model figures
at the eighteenfold comparator:

| Change | Schematic parameters | Extracted parameters |
|---|---|---|
| none | 73.08 at -5 dBFS | 72.42 at -4 dBFS |
| comparator noise halved | 76.84 at -3 dBFS | 74.14 at -4 dBFS |
| comparator noise 0 | 80.78 at -1 dBFS | 74.71 at -2 dBFS |
| input noise 0 | 73.89 at -5 dBFS | 72.85 at -4 dBFS |
| clock-to-DAC 4.124 ns for a one and for a zero | | 73.52 at -5 dBFS |
| offset 0 | | 72.09 at -6 dBFS |

On the schematic the comparator's noise holds the peak. Its share grows with
the amplitude, because a one-bit quantiser's effective gain falls as x2 swings
further, so the loop suppresses the comparator's noise less near full scale.
Halving it gives 3.8 dB, while the resistor and source noise cost 0.8 dB.
Without any comparator noise the loop is limited by tones that lock to the
input (the noiseless sweep dips to 67 dB at -5 and -4 dBFS). On the extracted
core the clock-to-DAC delay is 0.43 ns longer for a one than for a zero, and
that edge asymmetry caps the peak: with no comparator noise at all it reaches
only 74.7 dB, and equal delays alone give 73.5 dB. The asymmetry adds a charge
error on every transition of the bitstream, and the transition density depends
on the signal, so it folds into the band as distortion and noise that grow
with the amplitude. The comparator's offset does not matter.

## The SNDR stretch row

The target is 72.5 dB on the model at every corner, half a decibel over the
72 dB stretch row. Each attempt below was judged on the schematic with the
four-seed bench (`signoff sim signoff/binmod.toml model --corner C
--schematic`) and then on the extracted core (the same without `--schematic`),
at every corner for eighteen times and at the two slow corners for the
others. Only the comparator's scale was changed (every width of M1 to M28 by
one factor, fingers on a 10 nm grid, lengths unchanged). The drawn core
follows the netlist through layout/binmod_core.tcl, so each scale had its own
layout and extraction (`make layout pex`, no Magic DRC errors).

1. Eighteen times, unchanged, with the four-seed bench. The schematic gives
   75.38, 75.08, 73.08 and 74.47 dB at tt_1v20_27, ss_1v08_125, ss_1v08_m40
   and ff_1v32_m40, over 72.5 dB at every corner. The extracted core gives
   74.88, 73.58, 72.42 and 74.41 dB, which meets the 72 dB stretch row at
   every corner but misses 72.5 dB at ss_1v08_m40 by 0.08 dB. On the
   schematic comp_noise gives 110, 118, 175 and 97 µV, comp_delay 1.71, 2.12,
   2.87 and 1.26 ns, and comp_kickback leaves 0.6, 3.6, 0.02 and 0.5 µV at the
   next decision (`signoff sim signoff/binmod.toml BENCH --corner C
   --schematic`). Core 2793 µm².
2. Twenty-six times. On the schematic the noise fell to 90.9, 100.0, 145.3
   and 80.4 µV and the delay to 1.69, 2.08, 2.83 and 1.25 ns, and the model
   gave 75.78, 75.90, 74.44 and 76.59 dB. The kick left at the next decision
   rose to 10.7, 30.7 and 1.3 µV at tt_1v20_27, ss_1v08_125 and ss_1v08_m40
   (comp_kickback, not run at ff_1v32_m40), and the peak differential kick to
   33.5, 33.1 and 28.5 mV. The extracted core gave only
   70.80 dB at ss_1v08_m40 and 71.27 dB at ss_1v08_125, because its
   clock-to-DAC asymmetry grew to 0.86 and 0.84 ns (Failures met, item 5).
   With equal delays its parameters give 75.57 and 76.22 dB. The extracted
   delay was 3.44 ns at ss_1v08_m40 and 2.57 ns at ss_1v08_125. Core
   3908 µm².
3. Twenty-two times. At ss_1v08_m40 the schematic noise was 165.1 µV and the
   delay 2.88 ns, and the schematic model gave 73.88 dB. The extracted core
   gave 71.96 dB at ss_1v08_m40 and 72.69 dB at ss_1v08_125, with an
   asymmetry of 0.57 and 0.58 ns. Only ss_1v08_m40 was run on the schematic
   at this scale, and comp_kickback was not run. Core 3635 µm².
4. Eighteen times with the flip-flop mended and the self-timed pulse. The
   flip-flop's clock inverters, its master output inverter and its slave
   gate are four times the first cut (item 5 of Failures met), and the core
   now ends its evaluate pulse on DONE (comparator notes). loop_timing on the
   extracted core at ss_1v08_m40 then gives 2.06 ns for a one and 1.88 ns
   for a zero, against 4.34 and 3.91 ns before. The extracted core gives
   75.63, 74.81, 73.27 and 75.06 dB (single run 76.06, 73.85, 72.90 and
   75.34 dB), over 72.5 dB at every corner (`signoff sim signoff/binmod.toml
   model --corner C` at e0d446d, the four corners run
   together). The fitted comparator noise is 105, 114, 167 and 93 µV and the
   delay 2.29, 2.98, 3.81 and 1.63 ns. CI's run of f909abc, where comp_offset
   finds the model's offset by successive approximation, gave 75.69, 74.80,
   73.34 and 74.83 dB (single run 75.84, 74.42, 72.63 and 75.59 dB) on the
   same circuits.

The noise and delay at twenty-six times in item 2 come from the comp_noise
and comp_delay decks that the model bench runs at each corner, and at
ss_1v08_m40 also from `signoff sim signoff/binmod.toml comp_noise --corner
ss_1v08_m40 --schematic` (145.3 µV) and the same command for comp_delay
(2.83 ns), which agree. Item 3's figures come from the model bench's decks.

The comparator stays at eighteen times. It reaches 72.5 dB on the schematic at
every corner, and it was the best of the three scales on the extracted core,
where a larger comparator lengthens the core and with it the asymmetry that
limited the peak. Once the flip-flop drives its own wire (item 4), eighteen
times reaches 72.5 dB on the extracted core at every corner too, so the
larger comparator and the power and area it would cost are not needed. No loop-filter change was
tried, because the filter cannot shape an error that enters with the DAC, and
its budget has only 5 pF and 0.62 MΩ left. The comparator's scale pays again
once the asymmetry is removed (75.6 against 73.5 dB at ss_1v08_m40 in the
model with equal delays). With the four-seed peak the 72 dB stretch row is met
at every corner on the extracted core, so it has left the pending list.

## Planted fault

tests/faults/c2_small.patch enters c2's eight cap_cmim units at 1/32 of their
side, 2.21 µm squares (70.66 µm over 32 on the grid), in the filter's
schematic generator and schematic. The filter's script takes every size from
the netlist, so the fault's build (`make netlist layout pex`) draws and
extracts the small units too, and the model bench reads c2 from the
extracted filter as it does for the clean design. In a patched copy built
that way, the model bench fitted c2 at 102 to 114 fF and the peak SNDR fell
to 53.81, 59.54, 59.61 and 55.53 dB at tt_1v20_27, ss_1v08_125, ss_1v08_m40
and ff_1v32_m40 (model, extracted filter and core), so sndr_peak fails at
every corner (loop-filter notes, planted fault).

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
5. On the extracted core the clock-to-DAC delay is longer for a one than for
   a zero: 4.34 against 3.91 ns at ss_1v08_m40 and 4.15 against 3.71 ns at
   ss_1v08_125 with the eighteenfold comparator, where the schematic gives
   1.07 and 1.08 ns (loop_timing in the model bench). The difference grows
   with the comparator's scale, to 0.57 ns at twenty-two and 0.86 ns at
   twenty-six times, and in the model it costs 1.1 dB of peak SNDR at
   eighteen times and 4.8 dB at twenty-six (against equal delays). In
   Magic's extraction (`make pex`) the flip-flop's local clock phases
   (x2_ckn and x2_ckp in the flat netlist) carry 55, 66 and 69 fF at
   eighteen, twenty-two and twenty-six times, driven by 0.6/0.3 µm
   inverters. A hand run of the model bench's loop_timing deck at
   ss_1v08_m40 (eighteen times, its header and extracted cells copied to a
   scratch folder) without the 57 wiring capacitors on those two nets gave
   1.93 and 2.21 ns, so the clock phases carry most of the added delay and
   set the sign of the asymmetry, and the rest of the wiring leaves 0.28 ns
   the other way. With those delays the model gives 73.01 dB there. The fix
   belongs to binmod_dff and its placement: drive the clock phases harder or
   keep them short, then check that loop_timing gives equal delays on the
   extracted core. A larger comparator only pays after that.
