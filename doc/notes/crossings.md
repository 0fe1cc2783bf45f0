# Crossing corners

CI holds Binmod at four corners, where the passives follow the transistors
(slow resistors and capacitors with slow transistors, fast with fast) and each
process sits at one temperature. The specification's ranges also allow the
crossings of those corners, and we run the density bench and the short bench
of each block once there, outside CI. They live in
studies/binmod_crossings.toml, which has the same cells and simulator
options as signoff/binmod.toml, its own corners and two rows with the
specification's limits (ones-density error at most 2 % FS, comparator delay at
most 5 ns). `make crossings` reruns it.

| Corner | MOS | VDD (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_1v32_m40 | ss | 1.32 | -40 | wcs |
| ff_1v08_125 | ff | 1.08 | 125 | bcs |
| ss_rcfast_1v08_m40 | ss | 1.08 | -40 | bcs |
| ss_rcfast_1v32_m40 | ss | 1.32 | -40 | bcs |
| ff_rcslow_1v08_125 | ff | 1.08 | 125 | wcs |
| ff_rcslow_1v32_125 | ff | 1.32 | 125 | wcs |

Slow transistors meet fast passives at -40 C, where the comparator is slowest
and rppd (tc1 of 170 ppm/K) is lowest, so the loop's time constants are
shortest against its delay. Fast transistors meet slow passives at 125 C,
where the input NMOS conducts most at its 0.30 V common mode and rppd is
highest. VREF is 1.0 V at every corner.

`signoff run` skips a bench that no row uses, so the target runs comp_pulse,
lf_noise, dac_ron and dac_clk through `signoff sim` after the run, at the six
corners at once, each corner in its own folder
(build/signoff/crossings.CORNER).

## Results

Every figure below is from the schematic, because the crossing configuration
simulates the schematics of every block, and comes from one `make crossings
JOBS=4` at commit dc91960: the comparator at 18 times the first cut with its
self-timed evaluate pulse, the flip-flop with its stronger clock, and the
loop filter at 60 pF floating. That run's `signoff run
studies/binmod_crossings.toml` ended SIGNOFF FAIL, because the density decks
at the three slow-transistor crossings had not finished within the bench's
20 min limit on a machine that ran the mismatch and offset-share studies and
CI's run beside it. Those three decks were run again by `signoff sim
studies/binmod_crossings.toml density --corner C` after the limit was raised
to 90 min, as in signoff/binmod.toml, and took 868 to 900 s of CPU each. The
comparator delay row was met at every crossing in the first run.

| Corner | Density at -400 / 0 / +400 mV | Density error (% FS) | Comparator delay (ns) | Loop-filter noise (µV rms) | DAC on-resistance, worst (Ω) | CKE / CKL delay (ps) | Time-out pulse (ns) |
|---|---|---|---|---|---|---|---|
| ss_1v32_m40 | 0.30051 / 0.50000 / 0.69943 | 0.057 | 2.05 | 27.5 | 260 | 398 / 355 | 11.8 |
| ff_1v08_125 | 0.30087 / 0.50006 / 0.69913 | 0.087 | 1.46 | 32.2 | 248 | 397 / 306 | 22.2 |
| ss_rcfast_1v08_m40 | 0.30063 / 0.50006 / 0.69901 | 0.099 | 2.95 | 24.3 | 260 | 600 / 508 | 17.0 |
| ss_rcfast_1v32_m40 | 0.30063 / 0.50006 / 0.69901 | 0.099 | 2.05 | 24.3 | 260 | 398 / 355 | 11.8 |
| ff_rcslow_1v08_125 | 0.30051 / 0.50006 / 0.69943 | 0.057 | 1.46 | 36.5 | 248 | 397 / 306 | 22.2 |
| ff_rcslow_1v32_125 | 0.30057 / 0.49994 / 0.69949 | 0.057 | 1.45 | 36.5 | 248 | 302 / 229 | 18.1 |

The evaluate pulse at the crossings (comp_pulse, with the comparator's own
threshold search and the delay line's pulse beside it):

| Corner | Decision at 5 mV (ns) | DONE rise to CKE fall (ps) | CKE pulse (ns) | Time-out over the decision | Dip over the first buffer's threshold (mV) |
|---|---|---|---|---|---|
| ss_1v32_m40 | 1.66 | 223 | 1.94 | 7.1 | 161 |
| ff_1v08_125 | 1.06 | 231 | 1.35 | 20.9 | 34 |
| ss_rcfast_1v08_m40 | 2.35 | 362 | 2.82 | 7.2 | 49 |
| ss_rcfast_1v32_m40 | 1.66 | 223 | 1.94 | 7.1 | 161 |
| ff_rcslow_1v08_125 | 1.06 | 231 | 1.35 | 20.9 | 34 |
| ff_rcslow_1v32_125 | 1.15 | 168 | 1.36 | 15.7 | 206 |

The loop-filter noise is the lf_noise bench's .noise estimate referred to the
input from 1 Hz to 2.5 kHz, and the DAC on-resistance (dac_ron) runs on VREF,
so neither moves with VDD. The comparator benches drive the core through
fixed 30 kΩ sources, so the passives move neither the delay nor the pulse.
The thinnest margin of the common-mode dip is 34 mV, at fast transistors,
125 C and 1.08 V, where the first buffer's threshold is lowest. The modulator
converts at every crossing, with density errors of 0.057 to 0.099 % FS.

## Comparator at ff above 0 C

The first crossing run, on the scaled comparator before its evaluate pulse,
found comp_delay printing no delay at ff_1v08_125, ff_rcslow_1v08_125 and
ff_rcslow_1v32_125. Its ±5 mV decisions, each after a 50 mV decision the
other way, kept the previous decision. On copies of the deck the comparator
decided right at ±6 mV, with 1 kΩ sources in place of 30 kΩ, and with each
input step 90 ns earlier, and the first-cut core had passed at ff_1v08_125
(1.50 ns). The cause was the bench, not the comparator. Its input steps came
150 ns before each decision, and the scaled core's input capacitance behind
30 kΩ gives a time constant of 40 to 60 ns, so the core saw only -1.28 mV of the -5 mV step at tt and -0.47 mV at
ff_1v32_m40 (comparator notes). comp_delay now steps its inputs 50 ns after the
previous clock rise and prints the input difference that the core sees just
before each 5 mV decision (vin_minus5_mv and vin_plus5_mv), which reads
-4.94 and +4.94 mV at ff_1v08_125. The three corners then gave 1.40 to
1.41 ns, and give 1.45 to 1.46 ns with the self-timed pulse (table above). The case is kept in CI as the comparator_delay_ff_hot
row of signoff/binmod.toml, which runs comp_delay at ff transistors, 125 C and
1.08 V.

