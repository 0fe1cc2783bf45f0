# Binmod

Binmod is a second-order continuous-time sigma-delta modulator for the
housekeeping ADC of a processor die, on IHP SG13G2. It has no amplifier in its
loop. A passive two-pole RC filter feeds a dynamic comparator built from two
cross-coupled OR-AND-Invert gates and a NAND reset latch, a transistor
flip-flop retimes the decision, and inverter DACs on a 1.0 V reference close
the loop. It turns a differential input of ±1.0 V full scale into a bitstream
at 2 MHz whose ones-density is 0.5 + Vin/2 V.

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

All figures below are from the schematic of every block, with estimated
wire loads on the comparator core. Nothing is drawn or extracted yet, and the
model and decimator are not built. Rows come from `signoff run
signoff/binmod.toml` (2026-12-25, SIGNOFF OPEN); the bench figures without a
row come from `signoff sim signoff/binmod.toml BENCH --corner C` runs of the
same state.

| Figure | Limit | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 | Run | View |
|---|---|---|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV (% FS) | ≤ 2 | 0.099 | 0.075 | 0.087 | 0.130 | signoff run, density | schematic |
| Density shift at +400 mV, 1.08 to 1.32 V, -40 / 125 C (% FS) | ≤ 0.5 | 0.006 / 0.024 | 0.006 / 0.006 | not a row corner | 0.006 / 0.000 | signoff run, density_shift | schematic |
| Start-up error at 0 V after a 5 µs supply ramp (% FS) | ≤ 2 | 0.042 | 0.000 | 0.012 | 0.000 | signoff run, startup | schematic |
| Power from VDD and VREF (µW) | ≤ 80 | 8.41 | | | | signoff run, power | schematic |
| Comparator delay at ±5 mV, worst polarity (ns) | ≤ 5 | 1.94 | 2.59 | 3.68 | 1.35 | signoff run, comp_delay | schematic |
| Comparator delay at VDD = 1.32 V (ns) | ≤ 5 | 1.78 | | 2.40 | | signoff sim comp_delay --at vdd=1.32 | schematic |
| Comparator offset sigma, 20 seeds (mV) | ≤ 8 | 2.58 | | | | signoff run, comp_offset | schematic |
| Comparator noise, .noise estimate (µV rms) | none | 350 | 380 | 644 | 331 | signoff sim comp_noise | schematic |
| Loop-filter noise referred to the input, .noise estimate (µV rms) | none | 28.8 | 35.3 | 26.6 | 23.9 | signoff sim lf_noise | schematic |
| DAC on-resistance, worst side (Ω) | none | 230 | 293 | 260 | 195 | signoff sim dac_clk | schematic |
| Peak SNDR, model (dB) | ≥ 66 | not built | | | | | model |
| Decimator rows | | not built | | | | | |

At ss_1v08_m40 and 1.32 V the comparator decided every ±5 mV step the right
way, with LP and LN below 0.3 % and above 99.9 % of VDD at the sampling edge.
One 320-cycle modulator transient takes 127 s of CPU on one thread at
typical (hand run of the density deck at 0 V with the configuration's
options), over the 90 s that the architecture budgets; the modulator notes
say what it took. The whole `signoff run` above took 12 min 7 s of wall time
on this machine.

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
The modulator is a hand-written SPICE subcircuit above them. The loop-filter
values come from scripts/choose_lf.py, and doc/notes/ says how they were
chosen and keeps every design failure met on the way with its cause and fix.
The design review's findings and the test that covers each are in
doc/design_review.rst.

## Using it

```
make tran                 # whole modulator on transistors, ones-density at -400, 0, +400 mV
make tran CORNER=ss_1v08_125
make offset SEEDS=20      # comparator mismatch bench
make rules                # LU.b and wide-metal spacing on build/binmod_core.gds
make crossings            # density and the short benches at the crossing corners, outside CI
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
machines, besides ngspice 45, xschem and the IHP SG13G2 PDK under PDK_ROOT.
`signoff run signoff/binmod.toml` runs every bench at the four corners and
holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which `make check` prints with the reason
for each entry. CI (.ci/run) installs what it uses and calls `make check`.
