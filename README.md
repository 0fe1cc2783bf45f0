# Binmod

Binmod is a second-order continuous-time sigma-delta modulator for the
housekeeping ADC of a processor die, on IHP SG13G2. It has no amplifier in its
loop. A passive two-pole RC filter feeds a dynamic comparator built from two
cross-coupled OR-AND-Invert gates and a NAND reset latch, a transistor
flip-flop retimes the decision, and inverter DACs on a 1.0 V reference close
the loop. It turns a differential input of ±1.0 V full scale into a bitstream
at 2 MHz whose ones-density is 0.5 + Vin/2 V.

The comparator is sized for noise, and it draws current only while it
decides. The clock buffer starts an evaluate pulse on each clock rise, and
the comparator ends it with DONE a few gate delays after its latch holds the
decision, with a delay line in the clock buffer as the time-out. The
comparator and the flip-flop form binmod_core, which is drawn by a Magic
script and signed off on its extraction.

```
            binmod_lf                                   binmod_core
 VINP ─rin─┬───────r2─┬──────────┐        ┌───────────────────────────────┐
           │ x1p      │ outp     │        │ binmod_comp       binmod_dff  │
 DACP ─rfb─┤         rz          ├───────►│ 2 x OAI21    lp               │ Q
          rsh   c1    c2 (diff)  │        │ cross-coupled ──► D  retime Q ├──┬──► BS
 DACN ─rfb─┤         rz          ├───────►│ + NAND latch ln   on CLK fall │  │
          rsh         │          │        └──┬────▲───────────────▲───────┘  │ QB
 VINN ─rin─┴───────r2─┴──────────┘      done │    │ cke           │ ckl      │
           x1n        outn                 binmod_clkbuf ◄── CLK             │
 DACP, DACN ◄── binmod_dac (pre-driver and driver on VREF) ◄── Q, QB ────────┘
```

## Results

The comparator core (binmod_core) is drawn and extracted, capacitance only,
and every modulator bench in `signoff run` simulates that extraction with the
schematics of the other blocks. The figures below come from one run of
`.ci/run` in a fresh clone of commit f909abc (2026-12-25) with an empty HOME
and the shared folder beside it, unless a line says otherwise. It exited 0.
A second `.ci/run` the same way, of 6dca6c9, which changes only docs and
records after f909abc, exited 0 with every row value equal to f909abc's and
the same three faults caught.
`signoff run signoff/binmod.toml` ended SIGNOFF PASS, with every row met at
every corner and the three planted faults of that configuration caught, and
`signoff run signoff/binmod_core.toml` ended SIGNOFF PASS (KLayout's DRC,
netgen's LVS, the delay row and the substrate-tie fault). The same figures,
with the curves, are in the datasheet (doc/datasheet.md), which `make
datasheet` rebuilds from the run's records in doc/records/.

Corners in each cell: tt_1v20_27 / ss_1v08_125 / ss_1v08_m40 / ff_1v32_m40.

| Figure | Limit | Value | View | Run |
|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV (% FS) | ≤ 2 | 0.087 / 0.075 / 0.099 / 0.093 | extracted core | density |
| Density shift at +400 mV, 1.08 to 1.32 V, at -40 / 125 C (% FS) | ≤ 0.5 | 0.018 / 0.000, 0.042 / 0.018, not a row corner, 0.030 / 0.000 | extracted core | density_shift |
| Start-up error at 0 V after a 5 µs supply ramp (% FS) | ≤ 2 | 0.000 / 0.006 / 0.018 / 0.036 | extracted core | startup |
| Power from VDD and VREF at typical (µW) | ≤ 80 | 11.24 (VDD 10.00, VREF 1.23) | extracted core | power |
| Comparator delay at ±5 mV, worst polarity (ns) | ≤ 5 | 2.29 / 2.98 / 3.81 / 1.63 | extracted core | comp_delay |
| Comparator delay, ff transistors at 125 C and 1.08 V (ns) | ≤ 5 | 1.92 | extracted core | comparator_delay_ff_hot |
| Comparator offset sigma, 20 seeds at typical (mV) | ≤ 8 (stretch 4) | 1.01 | extracted core | comp_offset |
| Comparator noise a decision, .noise estimate with the source term (µV rms) | 200 (noise budget) | 105 / 114 / 167 / 93 | extracted core | model bench, comp_noise |
| Peak SNDR in 2.5 kHz, mean of four noise seeds (dB) | ≥ 66 (stretch 72) | 75.7 / 74.8 / 73.3 / 74.8 | model | model |
| Peak SNDR in 2.5 kHz, one seed (dB) | | 75.8 / 74.4 / 72.6 / 75.6 | model | model |
| Worst ones-density error, DC sweep -0.8 to +0.8 V (% FS) | ≤ 2 | 0.071 / 0.053 / 0.101 / 0.077 | model | model (stability) |
| Model against transistors at -400, 0, +400 mV (% FS) | ≤ 1 | 0.061 / 0.061 / 0.042 / 0.061 | model, extracted core | agreement |
| Decimator codes against the direct-form reference | 0 failures | 0 | RTL, Icarus | decim_bench |
| Unknown decimator output bits after reset | 0 | 0 | RTL, Icarus | decim_reset |
| Decimator setup / hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 235.34 / 0.127 | routed layout, OpenROAD | decim_flow |
| Decimator detailed-route violations | 0 | 0 | routed layout, OpenROAD | decim_flow |
| Schreier figure of merit at typical (dB) | | 159.2 | model SNDR and extracted-core power | model, power |

The figure of merit is the four-seed peak SNDR at typical plus
10·log10(2.5 kHz / 11.24 µW). The peak SNDR is the mean of four noise seeds
at each amplitude before the peak is taken, because a single run scatters by
about half a decibel from one amplitude to the next. Both stretch rows are
met. The SNDR stretch row (72 dB) was missed at ss_1v08_m40 before, at
71.5 dB, and the model notes keep the four attempts that led here.

The comparator's evaluate pulse ends a few gate delays after its latch holds
the decision. These figures come from `signoff sim signoff/binmod.toml
comp_pulse --corner C` on the extracted core (commit e0d446d, which has the
same circuits as f909abc), outside CI, because no row uses that bench:

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 | ff, 125 C, 1.08 V |
|---|---|---|---|---|---|
| Decision at 5 mV, CKE rise to the final level (ns) | 1.88 | 2.42 | 3.21 | 1.33 | 1.52 |
| DONE rise to CKE fall (ps) | 341 | 548 | 659 | 213 | 297 |
| CKE pulse (ns) | 2.99 | 4.17 | 5.09 | 2.02 | 2.52 |
| Time-out, the delay line's own pulse (ns) | 15.9 | 25.5 | 17.0 | 11.4 | 22.2 |
| Lowest OAI output in the common-mode fall over the first buffer's threshold (mV) | 116 | 34 | 41 | 185 | 28 |

A balanced decision still ends on DONE, in 3.8 to 8.2 ns, because a
noiseless simulation cannot hold the pair at balance for the time-out, so the
case of a decision that only the time-out ends is not shown. It stands on
signoff/pending. Power at typical fell from 21.2 to 11.24 µW extracted.
`signoff sim signoff/binmod.toml power_split --corner tt_1v20_27` splits it
into the core's 8.63 µW, the clock buffer's 1.38 µW and VREF's 1.23 µW on the
extracted core, and 5.47, 1.29 and 1.25 µW on the schematic (comparator
notes).

The planted faults were caught: c2 entered a thousand times too small gives a
peak SNDR of 52.3 to 58.5 dB on the model (sndr_peak), the input NMOS left at
the symbol's default size gives an offset sigma of 165.3 mV on the extracted
core (comparator_offset), the third comb without its delay register gives 301
failed codes (decimator_bench), and the substrate tie moved 30 µm away makes
the rule script report LU.b: FAIL.

The model runs far faster than the transistors. In the agreement bench at
tt_1v20_27 of the same CI run, the model under Verilator ran 431,900 cycles a
second and the whole modulator on transistors, with the extracted core, 0.98
cycles a second, a ratio of 441,000.

CI's time budget is not met. GNU time gave 50 min 46 s of wall time and
286 min of CPU (user and system of every child) for the whole `.ci/run` of
f909abc on eight cores, against a budget of 30 min and 180 min. The
crossing, mismatch and offset-share studies shared the machine for its first
ten and last ten minutes. The run of 6dca6c9, with the machine to itself,
took 47 min 50 s and 292 min. The CPU table
of the run (`python3 scripts/cpu_table.py` on its folder, modulator notes)
puts 228 of the 280 minutes that it counts in the 41 modulator transients, at
5.6 min each, and the offset search's 40 samples at 30 min, against about
60 min with the ramps. One transient costs about 28 % more CPU than before
the self-timed pulse, which added 22 transistors to the core and the clock
buffer (the power deck took 333 s against 259 s at the earlier commit, run
side by side). The gap stands on signoff/pending.

The transfer's spread under mismatch comes from `make mismatch` (the density
bench at tt_1v20_27 with five fixed mismatch seeds, schematic, commit
dc91960): the ones-density error runs from 0.130 to 0.329 % FS over the five
seeds, against 0.081 % FS without mismatch. The offset's share by device
group comes from `make offset-share` (schematic, 10 seeds a group, commit
e0da915): the cross-coupled PMOS carries 33 % of the variance, the input NMOS
29 %, the evaluate NMOS 14 % and the cross-coupled NMOS 13 %. The crossings
of the corners (slow and cold at 1.32 V, fast and hot at 1.08 V, and slow
transistors against fast passives and the reverse) run outside CI in `make
crossings`, on the schematic: the density error stays within 0.057 to
0.099 % FS, the comparator delay within 1.45 to 2.95 ns, and the common-mode
dip at least 34 mV over the first buffer's threshold (doc/notes/crossings.md,
where three density decks that timed out in the first run were run again).

![binmod_core as drawn, 140.9 by 21.8 µm](doc/binmod_core_layout.png)

## Blocks

| Block | Source | Ports |
|---|---|---|
| binmod | spice/binmod.spice | VINP VINN CLK BS VDD VREF VSS |
| binmod_core | cells/binmod_core.sch | INP INN CKE CKL OAIP OAIN LP LN DONE Q QB VDD VSS |
| binmod_comp | cells/binmod_comp.sch | INP INN CLK OAIP OAIN LP LN DONE VDD VSS |
| binmod_dff | cells/binmod_dff.sch | D CLK Q QB VDD VSS |
| binmod_dac | cells/binmod_dac.sch | Q QB DACP DACN VREF VSS |
| binmod_clkbuf | cells/binmod_clkbuf.sch | CLK DONE CKE CKL VDD VSS |
| binmod_lf | cells/binmod_lf.sch | INP INN DACP DACN OUTP OUTN VSS |
| binmod_model | model/binmod_model.sv | clk vin (real, V) bs |
| binmod_sinc3 | rtl/binmod_sinc3.sv | clk rst_n bs code[25:0] valid |

Leaf cells are xschem schematics, netlisted into build/ by `make netlist`.
layout/binmod_core.tcl draws binmod_core with the kit's Magic device
generators, taking every device's size from the core's netlist, and `make
layout` writes build/binmod_core.gds and fails unless Magic's DRC count is
zero. The input pairs are common-centroid with dummies, and the two halves of
the comparator mirror each other (doc/notes/layout.md).
The modulator is a hand-written SPICE subcircuit above them. The loop-filter
values come from studies/choose_lf.py, and doc/notes/ says how they were
chosen and keeps every design failure met on the way with its cause and fix.
The design review's findings and the test that covers each are in
doc/design_review.rst.

model/binmod_model.sv is the real-number model, a differential half circuit
of the loop filter with the comparator, flip-flop and DAC around it. The model
bench (scripts/model_bench.py) fits it at each corner from the corner's
comparator, DAC and loop-filter decks, checks that Icarus and Verilator give
the same bits, and sweeps it under Verilator (doc/notes/model.md).
rtl/binmod_sinc3.sv is the sinc3 decimator, with its testbenches in benches/
and its OpenROAD flow in flow/binmod_sinc3/ (doc/notes/decimator.md and
decimator-flow.md).

## Using it

```
make tran                 # density bench on the schematic: densities at -400, 0, +400 mV, start-up, power, model agreement
make tran CORNER=ss_1v08_125
make offset SEEDS=20      # comparator mismatch bench (schematic)
make layout               # draw binmod_core, Magic's DRC count
make extract              # density and offset again with the extracted core
make pex                  # Magic's extraction of the core with merged fingers, which the benches simulate
make model CORNER=ff_1v32_m40   # fit the model at a corner, SNDR against amplitude and the DC sweep
make decim                # decimator bench and reset test under Icarus, then the OpenROAD flow
make decim-flow           # the flow alone: slack at slow and fast, route violations
make mismatch             # density at typical with 5 fixed mismatch seeds (schematic), each seed's error
make rules                # LU.b and wide-metal spacing on build/binmod_core.gds
make crossings            # density and the short benches at the crossing corners, outside CI
make offset-share         # each device group's share of the offset sigma (schematic), outside CI
make record RUN=build/signoff/binmod   # copy a finished run's figures into doc/records/
make datasheet            # doc/datasheet.md and its figures from doc/records/ alone
make check                # the tests: pytest, the layout rules, then signoff run on each configuration
python3 scripts/cpu_table.py build/signoff/binmod   # CPU minutes of a finished run by bench and corner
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
machines, besides ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog,
Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the
IHP SG13G2 PDK under PDK_ROOT, and Python with NumPy, pytest and matplotlib. `signoff run signoff/binmod.toml` runs every bench at the
four corners, with the extracted core, and holds each figure to the
specification. `signoff run signoff/binmod_core.toml` checks the drawn core
alone: KLayout's DRC deck, netgen's LVS against the schematic, and the
comparator delay on its extraction. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which `make check` prints with the reason
for each entry. CI (.ci/run) installs what it uses, rebuilds the datasheet
from its records and fails if its text changes, and calls `make check`.
