# Crossing corners

CI holds Binmod at four corners, where the passives follow the transistors
(slow resistors and capacitors with slow transistors, fast with fast) and each
process sits at one temperature. The specification's ranges also allow the
crossings of those corners, and we run the density bench and the short bench
of each block once there, outside CI. They live in
crossings/binmod_crossings.toml, which has the same cells and simulator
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

`signoff run` skips a bench that no row uses, so the target runs lf_noise and
dac_clk through `signoff sim` at each corner after the run.

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from
one `make crossings` on 2026-12-25, on branch helper-rules at commit 65d4f9b.
That commit holds the comparator at 1a1323b (input pairs 18 times the first
cut's width) and the loop filter at dd1bf0f (c1 and c2 at 60 pF floating).
Its `signoff run crossings/binmod_crossings.toml -j 2` ended SIGNOFF FAIL
after 1022 s of wall time, on comparator_delay.

| Corner | Density at -400 / 0 / +400 mV | Density error (% FS) | Comparator delay (ns) | Loop-filter noise (µV rms) | DAC on-resistance, worst (Ω) | CKE / CKL delay (ps) |
|---|---|---|---|---|---|---|
| ss_1v32_m40 | 0.30051 / 0.50006 / 0.69949 | 0.051 | 2.18 | 27.5 | 260 | 279 / 270 |
| ff_1v08_125 | 0.30002 / 0.49982 / 0.69967 | 0.033 | fails | 32.2 | 248 | 254 / 216 |
| ss_rcfast_1v08_m40 | 0.30069 / 0.50006 / 0.69925 | 0.075 | 3.16 | 24.3 | 260 | 421 / 426 |
| ss_rcfast_1v32_m40 | 0.30075 / 0.49994 / 0.69931 | 0.075 | 2.18 | 24.3 | 260 | 279 / 270 |
| ff_rcslow_1v08_125 | 0.29942 / 0.50018 / 0.70022 | 0.058 | fails | 36.5 | 248 | 254 / 216 |
| ff_rcslow_1v32_125 | 0.29996 / 0.49982 / 0.69737 | 0.263 | fails | 36.5 | 248 | 195 / 155 |

The loop-filter noise is the lf_noise bench's .noise estimate referred to the
input from 1 Hz to 2.5 kHz, and the DAC on-resistance runs on VREF, so neither
moves with VDD. The loop filter held its comparator common mode at 0.300 V at
every corner. At ff_1v08_125 each of the three density runs printed an rppd
vmax warning on rfb (xlf.xr2 and xlf.xr7) during the operating-point search,
before the transient started. The densities there are within limits.

## Comparator at ff above 0 C

At ff_1v08_125, ff_rcslow_1v08_125 and ff_rcslow_1v32_125 the comp_delay bench
gives no delay. Its ±5 mV decisions, each after a 50 mV decision the other
way, keep the previous decision: LP stays high for -5 mV and low for +5 mV,
with both outputs at full levels at the sampling edge. The 50 mV decisions are
right, so something of about 5 mV from the previous decision remains at
these corners.

The same bench was run on a copy of the deck with the small steps made
larger, with `signoff sim crossings/binmod_crossings.toml comp_delay --corner
ff_1v08_125`.

| Small step (mV) | Decision | Delay (ns) |
|---|---|---|
| ±5 | previous kept | none |
| ±6 | right | 2.49 |
| ±7.5 | right | 1.78 |
| ±10 | right | 1.59 |
| ±20 | right | 1.37 |
| ±40 | right | 1.25 |

The temperature sweep `signoff sim ... comp_delay --corner ff_1v08_125 --at
temp=...` on the unchanged deck fails at 0, 27, 85 and 105 C as well and
passes at -40 C. At ff and 1.32 V it passes at -40 C (1.82 ns) and -20 C
(2.55 ns, from signoff/binmod.toml at ff_1v32_m40 with `--at temp=-20`) and
fails at 0 and 27 C. The typical transistors pass at 85 C (2.34 ns) and 125 C
(2.68 ns), and the four CI corners pass (2.16, 2.67, 3.16 and 1.82 ns at
tt_1v20_27, ss_1v08_125, ss_1v08_m40 and ff_1v32_m40).

Two more runs on copies of the deck at ff_1v08_125 point at the input's
settling. With the 30 kΩ source resistors cut to 1 kΩ the bench passes
(1.58 ns), and with each input step 90 ns earlier, 240 ns before the decision
instead of 149 ns, it passes too (1.63 ns). The inputs therefore have not
settled through 30 kΩ when the comparator decides, and what is left of the
55 mV step is larger than the 5 mV overdrive. The filter's output resistance
is close to 30 kΩ, so the bench's source is the one the comparator sees in
the modulator.

The comparator passed at ff_1v08_125 before its latest change. The same
configuration on exported copies of earlier commits gave 1.50 ns at a296655
(the first-cut core) and 1.40 ns at 34ca70e (OAI outputs as core ports, wire
loads dropped). The failure came with the wider devices of 1a1323b, most likely
through the larger input capacitance that they load the 30 kΩ source with.
This was not measured, and the comparator was not changed. The case stays
listed in signoff/pending until it is mended and kept as a row.

The modulator still converts at these corners, with density errors of 0.033
to 0.263 % FS. The largest error of all crossings is at ff_rcslow_1v32_125.
