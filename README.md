# Binmod

Binmod is a second-order continuous-time sigma-delta modulator for the
housekeeping ADC of a processor die, on IHP SG13G2. It has no amplifier in its
loop. A passive two-pole RC filter feeds a dynamic comparator built from two
cross-coupled OR-AND-Invert gates and a NAND reset latch, a transistor
flip-flop retimes the decision, and inverter DACs on a 1.0 V reference close
the loop. It turns a differential input of ±1.0 V full scale into a bitstream
at 2 MHz whose ones-density is 0.5 + Vin/2 V.

The comparator is sized for noise, and the clock buffer gives it a short
evaluate pulse on each clock rise, so it draws current only while it decides.
The comparator and the flip-flop form binmod_core, which is drawn by a Magic
script and signed off on its extraction.

```
            binmod_lf                                   binmod_core
 VINP ─rin─┬───────r2─┬──────────┐        ┌───────────────────────────────┐
           │ x1p      │ outp     │        │ binmod_comp       binmod_dff  │
 DACP ─rfb─┤         rz          ├───────►│ 2 x OAI21    lp               │ Q
          rsh   c1    c2 (diff)  │        │ cross-coupled ──► D  retime Q ├──┬──► BS
 DACN ─rfb─┤         rz          ├───────►│ + NAND latch ln   on CLK fall │  │
          rsh         │          │        └───────▲───────────────▲───────┘  │ QB
 VINN ─rin─┴───────r2─┴──────────┘                │ cke           │ ckl      │
           x1n        outn                 binmod_clkbuf ◄── CLK             │
 DACP, DACN ◄── binmod_dac (pre-driver and driver on VREF) ◄── Q, QB ────────┘
```

## Results

The comparator core (binmod_core) is drawn and extracted, capacitance only,
and every modulator bench in `signoff run` simulates that extraction with the
schematics of the other blocks. The extracted figures below come from one run
of `.ci/run` in a fresh clone of commit 448d9ad (2026-12-25), whose `signoff run
signoff/binmod.toml` ended SIGNOFF OPEN and `signoff run
signoff/binmod_core.toml` ended SIGNOFF PASS (KLayout's DRC, netgen's LVS and
the delay row clean). Both planted faults were caught: the input NMOS at the
symbol's default size gives an offset sigma of 137.8 mV on the extracted core
(comparator_offset, 20 samples), and the substrate tie moved 30 µm away makes
the rule script report LU.b: FAIL. The schematic figures come from
`signoff sim signoff/binmod.toml BENCH --corner C` runs of the same circuits
on the schematic (comparator notes, and the nominal run of `make mismatch`), and the projected SNDR from the behavioural loop
(scripts/choose_lf.py). The model and the decimator are not built.

Corners in each cell: tt_1v20_27 / ss_1v08_125 / ss_1v08_m40 / ff_1v32_m40.

| Figure | Limit | Schematic | Extracted core | Run |
|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV (% FS) | ≤ 2 | 0.075 / not run / not run / not run (make mismatch, nominal run) | 0.087 / 0.069 / 0.063 / 0.081 | signoff run, density |
| Density shift at +400 mV, 1.08 to 1.32 V, at -40 / 125 C (% FS) | ≤ 0.5 | not run | 0.024 / 0.030, 0.061 / 0.042, not a row corner, 0.012 / 0.012 | signoff run, density_shift |
| Start-up error at 0 V after a 5 µs supply ramp (% FS) | ≤ 2 | not run | 0.030 / 0.012 / 0.061 / 0.018 | signoff run, startup |
| Power from VDD and VREF at typical (µW) | ≤ 80 | 18.2 | 21.2 | signoff run, power |
| Comparator delay at ±5 mV, worst polarity (ns) | ≤ 5 | 1.71 / 2.12 / 2.87 / 1.26 | 2.09 / 2.68 / 3.52 / 1.50 | signoff run, comp_delay (both configurations) |
| Comparator delay, ff transistors at 125 C and 1.08 V (ns) | ≤ 5 | 1.40 | 1.72 | signoff run, comparator_delay_ff_hot |
| Comparator offset sigma, 20 seeds at typical (mV) | ≤ 8 (stretch 4) | 0.67 (earlier ramps) | 0.76 | signoff run, comp_offset |
| Comparator noise a decision, .noise estimate with the source term (µV rms) | 200 (noise budget) | 110 / 118 / 175 / 97 | 105 / 114 / 167 / 95 | signoff sim comp_noise |
| Evaluate pulse CKE at VDD/2 (ns) | | 15.9 / 25.5 / 17.0 / 11.4 | | signoff sim dac_clk |
| Peak SNDR in 2.5 kHz, projected (dB) | ≥ 66 (stretch 72) | 75.8 / 76.0 / 73.0 / 74.8, behavioural loop | | scripts/choose_lf.py with each corner's schematic comp_noise |
| Peak SNDR, model (dB) | ≥ 66 | not built | | |
| Decimator rows | | not built | | |

The transfer's spread under mismatch comes from `make mismatch` (the density
bench at tt_1v20_27 with five fixed mismatch seeds, schematic): the
ones-density error runs from 0.117 to 0.202 % FS over the five seeds, against
0.075 % FS without mismatch, and the density at 0 V from 0.49915 to 0.50145.
One 320-cycle modulator transient with the extracted core takes 535 s of CPU
on one thread at typical (the power deck, `signoff sim signoff/binmod.toml
power --corner tt_1v20_27`, with other runs sharing the machine), against
about 180 s on the schematic and the 150 s that the architecture budgets for
the extracted core, because the extraction gives every finger of the core its
own transistor (224 in all, against 52 in the schematic). The CI run above
took 60 min of wall time on eight cores (415 min of CPU), 50 min of it in the spec check of signoff/binmod.toml.

The crossings of the corners (slow and cold at 1.32 V, fast and hot at 1.08 V,
and slow transistors against fast passives and the reverse) run outside CI in
`make crossings`, on the schematic: the density error stays within 0.051 to
0.099 % FS and the comparator delay within 1.40 to 2.87 ns
(doc/notes/crossings.md).

![binmod_core as drawn, 131.8 by 21.2 µm](doc/binmod_core_layout.png)

## Blocks

| Block | Source | Ports |
|---|---|---|
| binmod | spice/binmod.spice | VINP VINN CLK BS VDD VREF VSS |
| binmod_core | cells/binmod_core.sch | INP INN CKE CKL OAIP OAIN LP LN Q QB VDD VSS |
| binmod_comp | cells/binmod_comp.sch | INP INN CLK OAIP OAIN LP LN VDD VSS |
| binmod_dff | cells/binmod_dff.sch | D CLK Q QB VDD VSS |
| binmod_dac | cells/binmod_dac.sch | Q QB DACP DACN VREF VSS |
| binmod_clkbuf | cells/binmod_clkbuf.sch | CLK CKE CKL VDD VSS |
| binmod_lf | cells/binmod_lf.sch | INP INN DACP DACN OUTP OUTN VSS |

Leaf cells are xschem schematics, netlisted into build/ by `make netlist`.
layout/binmod_core.tcl draws binmod_core with the kit's Magic device
generators, taking every device's size from the core's netlist, and `make
layout` writes build/binmod_core.gds and fails unless Magic's DRC count is
zero. The input pairs are common-centroid with dummies, and the two halves of
the comparator mirror each other (doc/notes/layout.md).
The modulator is a hand-written SPICE subcircuit above them. The loop-filter
values come from scripts/choose_lf.py, and doc/notes/ says how they were
chosen and keeps every design failure met on the way with its cause and fix.
The design review's findings and the test that covers each are in
doc/design_review.rst.

## Using it

```
make tran                 # whole modulator on transistors, ones-density at -400, 0, +400 mV (schematic)
make tran CORNER=ss_1v08_125
make offset SEEDS=20      # comparator mismatch bench (schematic)
make layout               # draw binmod_core, Magic's DRC count
make extract              # density and offset again with the extracted core
make mismatch             # density at typical with 5 fixed mismatch seeds (schematic), each seed's error
make rules                # LU.b and wide-metal spacing on build/binmod_core.gds
make crossings            # density and the short benches at the crossing corners, outside CI
make offset-share         # each device group's share of the offset sigma (schematic), outside CI
make record RUN=build/signoff/binmod   # copy a finished run's figures into doc/records/
make datasheet            # doc/datasheet.md and its figures from doc/records/ alone
make check                # the tests: pytest, the layout rules, then signoff run on each configuration
```

`make rules` runs scripts/check_rules.py, our own measurement of two of the
kit's rules with KLayout's Python module: LU.b (every part of N+ Activ outside
NWell within 20 µm of a substrate tie) and the wide-line spacing rules M1.e,
M1.f, M2.e to M5.f and TM2.bR (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25
and 7.2). Layers and derived regions are those of the kit's KLayout deck. Note
that the kit's deck flags an N+ area only when no tie is within 20 µm of any
of it, while our script flags every part beyond 20 µm, as the rule is worded.
It prints a line for each rule id and a verdict line, and exits 1 on a
violation and 2 when the GDS can't be read. A layer with no shapes is
reported by name. The crossing corners and their results
are in doc/notes/crossings.md.

The checks need `signoff`, the sign-off command installed on the design
machines, besides ngspice 45, xschem, Magic, netgen, KLayout and the IHP SG13G2
PDK under PDK_ROOT. `signoff run signoff/binmod.toml` runs every bench at the
four corners, with the extracted core, and holds each figure to the
specification. `signoff run signoff/binmod_core.toml` checks the drawn core
alone: KLayout's DRC deck, netgen's LVS against the schematic, and the
comparator delay on its extraction. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which `make check` prints with the reason
for each entry. CI (.ci/run) installs what it uses and calls `make check`.
