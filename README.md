# Binmod

Binmod is a second-order continuous-time sigma-delta modulator for the
housekeeping ADC of a processor die, on IHP SG13G2, delivered as one drawn
macro of 304.1 by 360.5 µm (0.1096 mm²). It has no amplifier in its loop. A
passive two-pole RC filter feeds a dynamic comparator built from two
cross-coupled OR-AND-Invert gates and a NAND reset latch, a transistor
flip-flop retimes the decision, and inverter DACs on a 1.0 V reference close
the loop. It turns a differential input of ±1.0 V full scale into a bitstream
at 2 MHz whose ones-density is 0.5 + Vin/2 V, and binmod_sinc3 decimates it.
An input switch matrix in the macro picks one of four differential channels
and can cross its two pins, for the multiplexed and chopped modes.

![The binmod macro as drawn: the loop filter's 120 pF on top, the clock buffer, core, DAC and input matrix in the row below](doc/binmod_layout.png)

The loop filter fills the top of the macro: a 4 by 4 array of cap_cmim units
for c1 and c2 with 150 interleaved rppd unit strips under its lowest row.
Below it one row holds, west to east, the clock buffer, the comparator core,
the DAC and the input switch matrix. The filter's outputs climb straight down
to the core's inputs on Metal5 between VSS lines, over a VSS plate that hides
them from the clock tracks of the core's upper row. The matrix's INP and INN
climb east of the filter into its input pads (doc/notes/macro.md).

| Pin | Edge | Layer | Direction | Function |
|---|---|---|---|---|
| VIN0P, VIN0N … VIN3P, VIN3N | east | Metal3 | input | four differential channels, 0.6 V common mode, 1 kΩ source a side |
| SEL0, SEL1 | south | Metal4 | input | channel select, 0 to VDD, change between conversions |
| CHOP | south | Metal4 | input | 1 crosses the selected channel's pins, and BS is then inverted before decimation |
| CLK | west | Metal3 | input | 2 MHz clock, 0 to VDD |
| BS | south | Metal4 | output | bitstream, changes on the falling edge of CLK |
| VDD | west | Metal3 | power | 1.08 to 1.32 V |
| VREF | south | Metal3 | power | 1.0 V DAC reference |
| VSS | south and west | Metal2 | ground | |

build/binmod_macro.lef is Magic's abstract of the macro, written by `make layout`,
and the datasheet (doc/datasheet.md) gives each pin's place.

The comparator is sized for noise, and it draws current only while it
decides. The clock buffer starts an evaluate pulse on each clock rise, and
the comparator ends it with DONE a few gate delays after its latch holds the
decision, with a delay line in the clock buffer as the time-out.

```
 VIN0P … VIN3N ──► binmod_inmux ──► INP, INN (the filter's VINP, VINN)
 SEL0, SEL1, CHOP ──┘ (16 transmission gates, break-before-make decoder)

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

All five leaves are drawn and extracted, capacitance only. Every modulator
bench in `signoff run signoff/binmod.toml` simulates their extractions
joined by the hand-written netlist, with the filter's extraction reduced to
two rppd devices between the end strips of each chain (modulator notes,
Reduced filter). The macro's own configuration checks the whole drawn macro
and runs its power deck on the macro's extraction, wires between the leaves
and the input matrix included. The figures below come from one run of
`.ci/run` in a fresh clone of commit cdcea68 (2026-12-26) with an empty HOME
and the shared folder beside it, unless a line says otherwise. It exited 0.
Six of the seven configurations ended SIGNOFF PASS: binmod (every row met at
every corner, the three planted faults caught), binmod_macro (KLayout's DRC,
netgen's LVS, extraction and the LEF of the whole macro, and its power and
density rows), and binmod_core, binmod_lf, binmod_dac and binmod_clkbuf (DRC,
LVS, extraction and each one's own rows). binmod_inmux ended SIGNOFF OPEN:
its DRC, LVS, extraction and four of its five rows pass, and inmux_crosstalk
misses at ss_1v08_125 and stands on signoff/pending. The same figures, with
the curves, are in the datasheet (doc/datasheet.md), which `make datasheet`
rebuilds from the run's records in doc/records/.

Corners in each cell: tt_1v20_27 / ss_1v08_125 / ss_1v08_m40 / ff_1v32_m40.
The Macro column is the macro's own run at tt_1v20_27.

| Figure | Limit | Value | Macro | View | Run |
|---|---|---|---|---|---|
| Ones-density error at -400, 0, +400 mV (% FS) | ≤ 2 | 0.081 / 0.097 / 0.087 / 0.093 | | extracted leaves | density |
| Density shift at +400 mV, 1.08 to 1.32 V, at -40 / 125 C (% FS) | ≤ 0.5 | 0.024 / 0.030, 0.048 / 0.018, not a row corner, 0.024 / 0.030 | | extracted leaves | density_shift |
| Start-up error at 0 V after a 5 µs supply ramp (% FS) | ≤ 2 | 0.079 / 0.097 / 0.085 / 0.036 | | extracted leaves | density |
| Ones-density error, channel 0 at +100 mV through the input matrix (% FS) | ≤ 0.25 (the macro's row) | | 0.058 | extracted macro | power |
| Power from VDD and VREF, highest of the three inputs (µW) | ≤ 80 at typical | 12.71 / 11.45 / 7.71 / 15.60 | 12.63 (VDD 11.09, VREF 1.54) | extracted leaves; extracted macro | density; power |
| Comparator delay at ±5 mV, worst polarity (ns) | ≤ 5 | 2.38 / 3.11 / 3.94 / 1.69 | | extracted core and clock buffer | comp_delay |
| Comparator delay, ff transistors at 125 C and 1.08 V (ns) | ≤ 5 | 2.01 | | extracted core and clock buffer | comparator_delay_ff_hot |
| Comparator offset sigma, 20 seeds at typical (mV) | ≤ 8 (stretch 4) | 1.02 | | extracted core and clock buffer | comp_offset |
| Comparator noise a decision, .noise estimate with the source term (µV rms) | 200 (noise budget) | 105 / 114 / 167 / 93 | | extracted leaves | model bench, comp_noise |
| Peak SNDR in 2.5 kHz, mean of four noise seeds (dB) | ≥ 66 (stretch 72) | 75.7 / 75.2 / 73.5 / 74.8 | | model | model |
| Peak SNDR in 2.5 kHz, one seed (dB) | | 75.4 / 74.4 / 73.2 / 75.1 | | model | model |
| Worst ones-density error, DC sweep -0.8 to +0.8 V (% FS) | ≤ 2 | 0.071 / 0.049 / 0.101 / 0.071 | | model | model (stability) |
| Model against transistors at -400, 0, +400 mV (% FS) | ≤ 1 | 0.079 / 0.097 / 0.030 / 0.061 | | model, extracted leaves | density |
| Chopped pair's residual at +20 mV, mismatch seeds 1 and 2 (% FS) | ≤ 0.03 (the project's row) | 0.0068, 0.0098 at typical | | extracted leaves with the matrix | chop_residual |
| Loop filter and DAC noise referred to the input, 1 Hz to 2.5 kHz (µV) | ≤ 40 (the filter's row) | 29.5 / 36.5 / 27.5 / 24.3 | | extracted filter | binmod_lf, lf_noise |
| DAC driver on-resistance, worst of four (Ω) | ≤ 600 (the DAC's row) | 230 / 293 / 260 / 195 | | extracted DAC | binmod_dac, dac_ron |
| Evaluate pulse with DONE held low, the time-out (ns) | ≥ 8 (the clock buffer's row) | 20.2 / 33.0 / 23.0 / 14.1 | | extracted clock buffer | binmod_clkbuf, clkbuf_pulse |
| DONE rise to CKE fall (ns) | ≤ 1 (the clock buffer's row) | 0.30 / 0.44 / 0.44 / 0.21 | | extracted clock buffer | binmod_clkbuf, clkbuf_pulse |
| Input gate on-resistance, worst over 0.1 to 1.1 V, both phases (Ω) | ≤ 600 (the matrix's row) | 165 / 272 / 455 / 100 | | extracted matrix | binmod_inmux, inmux_ron |
| Off-channel leakage error, selected channel up to ±0.8 V (% FS) | ≤ 0.05 (the matrix's row) | 0.00026 / 0.0041 / 0.00011 / 0.00062; 0.022 at ff, 125 C, 1.08 V | | extracted matrix | binmod_inmux, inmux_leak |
| The same at ±1.0 V, not a row (% FS) | | 0.00048 / 0.016 / 0.00008 / 0.00099; 0.143 at ff, 125 C, 1.08 V | | extracted matrix | binmod_inmux, inmux_leak |
| Break-before-make gap on SEL or CHOP (ns) | ≥ 0.1 (the matrix's row) | 10.8 / 16.7 / 9.8 / 7.2 | | extracted matrix | binmod_inmux, inmux_switch |
| VDD at which the channels part during power-up (V) | | 0.90 / 0.96 / 0.80 / 0.88 | | extracted matrix | binmod_inmux, inmux_switch |
| Off channel at 2.5 kHz on INP - INN, worst bias (dB) | ≤ -100 (the matrix's row) | -110.6 / **-83.1, missed** / -132.9 / -132.1 | | extracted matrix | binmod_inmux, inmux_crosstalk |
| Macro area (mm²) | ≤ 0.12 (area budget) | | 0.1096 | layout | binmod_macro |
| Decimator codes against the direct-form reference | 0 failures | 0 | | RTL, Icarus | decim_bench |
| Unknown decimator output bits after reset | 0 | 0 | | RTL, Icarus | decim_reset |
| Decimator setup / hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 235.34 / 0.127 | | routed layout, OpenROAD | decim_flow |
| Decimator detailed-route violations | 0 | 0 | | routed layout, OpenROAD | decim_flow |
| Schreier figure of merit at typical (dB) | | | 158.7 | model SNDR and extracted-macro power | model, power |

The figure of merit is the four-seed peak SNDR at typical plus
10·log10(2.5 kHz / 12.63 µW), with the power of the whole drawn macro. The
peak SNDR is the mean of four noise seeds at each amplitude before the peak
is taken, because a single run scatters by about half a decibel from one
amplitude to the next. Both stretch rows are met. The drawn macro draws
12.63 µW with channel 0 at +100 mV, where the leaves' extractions joined by
ideal wires draw 12.71 µW at the density bench's highest input
(tt_1v20_27). The input matrix is static between conversions and adds no
measurable power.

The input matrix misses its crosstalk row at one corner. At ss_1v08_125,
with the selected channel at +0.8 V and an off channel at ±1.0 V, the off
gates leak unequally into INP at 1.0 V and INN at 0.2 V, and the off
channel reaches INP - INN at -83.1 dB. With the off channels within ±0.8 V
the worst is -107.4 dB. Three resizings and two T switches were tried on
the schematic (input matrix notes, Attempts at the crosstalk row), and the
only one that met every row needs five times the gate area and has not been
drawn.

The chopped pair converts channel 0 at +20 mV straight and crossed on one
mismatch draw, and the mean of the two errors is its residual. On seeds 1
and 2 in CI the straight errors were -0.061 and -0.219 % FS and the
residuals 0.0068 and 0.0098 % FS, so the pair cancels offsets of a few
tenths of a percent to within the 256-cycle window's own pattern. `make
chop` has so far run seeds 1 to 8 (σ of the straight error 0.123 % FS, of
the residual 0.0049 % FS, doc/records/chop.csv); the noiseless model at
those seeds' offsets gives a pattern σ of 0.0074 to 0.0088 % FS
(chopped-pair notes). Seeds 9 to 20 take about 6 h of CPU and are not run
yet.

The comparator's evaluate pulse ends a few gate delays after its latch holds
the decision. These figures come from `signoff sim signoff/binmod.toml
comp_pulse --corner C` on the extracted core and clock buffer (commit
cdcea68, the circuit of CI's run, in build/signoff/pulse.C), outside CI,
because no row uses that bench:

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| Decision at 5 mV, CKE rise to the final level (ns) | 1.88 | 2.42 | 3.21 | 1.33 |
| DONE rise to CKE fall (ps) | 413 | 674 | 787 | 255 |
| CKE pulse (ns) | 3.09 | 4.35 | 5.26 | 2.07 |
| Time-out, the delay line's own pulse (ns) | 20.2 | 33.0 | 23.0 | 14.1 |
| Lowest OAI output in the common-mode fall over the first buffer's threshold (mV) | 116 | 34 | 41 | 184 |

A balanced decision still ends on DONE, in 3.7 to 8.8 ns, because a
noiseless simulation cannot hold the pair at balance for the time-out, and a
mirror-symmetric comparator with both inputs on one node and no mismatch
(studies/balanced_timeout.sp, schematic) ended on DONE too. The case of a
decision that only the time-out ends is therefore not shown, and it stands on
signoff/pending.

The planted faults were caught in the same CI run: c2's units entered at
1/32 of their side, drawn and extracted, give a peak SNDR of 53.7, 59.9,
59.8 and 55.4 dB on the model (sndr_peak); the input NMOS left at the
symbol's default size leaves comp_delay without a valid decision at every
corner (comparator_delay); the third comb without its delay register gives
301 failed codes (decimator_bench); and the substrate tie moved 30 µm away
makes the rule script report LU.b: FAIL (binmod_core).

The model runs far faster than the transistors. In the density bench at
tt_1v20_27 of the same run, the model under Verilator ran 321,700 cycles a
second and the whole modulator on transistors, with every leaf extracted,
0.536 cycles a second, a ratio of 600,400.

CI's time budget is not met. GNU time gave 59 min 39 s of wall time and
383.3 min of CPU (user and system of every child) for the whole `.ci/run`
of cdcea68 on eight cores, against 30 min of wall time. Held to two cores it
would take about 194 min, its serial steps (about 2.2 min) plus half its
CPU, which is larger than its longest job (the density bench at
ss_1v08_m40, 28.6 min), against 100 min. A density transient took 7.8 to
9.7 min of CPU in this run, with up to eleven ngspice processes on the
eight cores (CPU time per transient differs by about 1.6 times between
machines and loads). `python3 scripts/cpu_table.py` on each configuration's
folder gives:

| Configuration, benches | Runs | CPU (min) |
|---|---:|---:|
| binmod: density (12 transients, 4 fits) | 4 | 110.4 |
| binmod: density_shift (12 transients) | 6 | 102.4 |
| binmod: chop_residual (4 transients with the matrix, 2 fits) | 2 | 72.2 |
| binmod: comp_offset (20 samples) | 20 | 12.4 |
| binmod: model, and its c2 fault | 8 | 19.6 |
| binmod: decim_flow, comp_delay and its input-NMOS fault | 10 | 11.1 |
| binmod_macro: power (1 transient with the matrix) | 1 | 22.3 |
| binmod_inmux: the four rows' decks | 17 | 16.4 |
| binmod_core, binmod_clkbuf, binmod_lf, binmod_dac | 16 | 7.8 |
| Counted by the table | | 374.6 |

The other 9 min are the builds, DRC, LVS, extraction, pytest and the rule
script. Against CI's run of bd8ea02 (258.7 min), the chopped pair, the
matrix in the macro's deck and the matrix's own rows add about 95 min, and
the reduced filter, which took 30 % off a transient in a comparison side by
side on one machine (modulator notes, Reduced filter), did not show in this
run's loaded transients. trap was measured and not kept, because one density
moved by two steps of the window (modulator notes, Integration method). The
gap stands on signoff/pending.

The transfer's spread under mismatch comes from `make mismatch` (the density
deck at tt_1v20_27 with five fixed mismatch seeds, schematic, commit
dc91960): the ones-density error runs from 0.130 to 0.329 % FS over the five
seeds, against 0.081 % FS without mismatch. The offset's share by device
group comes from `make offset-share` (schematic, 10 seeds a group, commit
e0da915): the cross-coupled PMOS carries 33 % of the variance, the input NMOS
29 %, the evaluate NMOS 14 % and the cross-coupled NMOS 13 %. The crossings
of the corners (slow and cold at 1.32 V, fast and hot at 1.08 V, and slow
transistors against fast passives and the reverse) run outside CI in `make
crossings`, on the schematic of an earlier commit: the density error stays
within 0.057 to 0.099 % FS, the comparator delay within 1.45 to 2.95 ns, and
the common-mode dip at least 34 mV over the first buffer's threshold
(doc/notes/crossings.md). Neither study has been run with the drawn leaves.

## Blocks

| Block | Source | Layout | Ports |
|---|---|---|---|
| binmod_macro | spice/binmod_macro.spice | layout/binmod_macro.tcl | VIN0P VIN0N VIN1P VIN1N VIN2P VIN2N VIN3P VIN3N SEL0 SEL1 CHOP CLK BS VDD VREF VSS |
| binmod | spice/binmod.spice | in binmod_macro | VINP VINN CLK BS VDD VREF VSS |
| binmod_inmux | cells/binmod_inmux.sch | layout/binmod_inmux.tcl | VIN0P … VIN3N SEL0 SEL1 CHOP INP INN VDD VSS |
| binmod_core | cells/binmod_core.sch | layout/binmod_core.tcl | INP INN CKE CKL OAIP OAIN LP LN DONE Q QB VDD VSS |
| binmod_comp | cells/binmod_comp.sch | in binmod_core | INP INN CLK OAIP OAIN LP LN DONE VDD VSS |
| binmod_dff | cells/binmod_dff.sch | in binmod_core | D CLK Q QB VDD VSS |
| binmod_dac | cells/binmod_dac.sch | layout/binmod_dac.tcl | Q QB DACP DACN VREF VSS |
| binmod_clkbuf | cells/binmod_clkbuf.sch | layout/binmod_clkbuf.tcl | CLK DONE CKE CKL VDD VSS |
| binmod_lf | cells/binmod_lf.sch | layout/binmod_lf.tcl | INP INN DACP DACN OUTP OUTN VSS |
| binmod_model | model/binmod_model.sv | | clk vin (real, V) bs |
| binmod_sinc3 | rtl/binmod_sinc3.sv | OpenROAD flow | clk rst_n bs code[25:0] valid |

Leaf cells are xschem schematics, netlisted into build/ by `make netlist`.
The loop filter's schematic is a regular array of 30 kΩ unit strips and
cap_cmim units, written by cells/binmod_lf.py. Each leaf is drawn by one
Magic script of its own, which takes every device's size from the leaf's
netlist, and the procedures that the scripts share are in layout/common.tcl.
`make layout` draws the five leaves and then the macro, and fails unless
Magic's DRC count of each is zero. The core's input pairs are
common-centroid with dummies and its two comparator halves mirror each
other, the filter's rin, rfb and r2 are interleaved strips of one unit with
a shared centroid under a 4 by 4 cap_cmim array with the plate swap, the
DAC's P and N drivers mirror each other on VREF, the clock buffer's
delay-line device sits beside its capacitor, and in the input matrix each
channel's four gates stand side by side with the crossed pair inside the
straight pair (doc/notes/layout.md, loop-filter.md, inmux-layout.md and
macro.md). The modulator and the macro are hand-written SPICE subcircuits
above the leaves, and layout/binmod_macro.tcl draws the macro.
The loop-filter values come from studies/choose_lf.py, and doc/notes/ says
how they were chosen and keeps every design failure met on the way with its
cause and fix. The design review's findings and the test that covers each
are in doc/design_review.rst.

model/binmod_model.sv is the real-number model, a differential half circuit
of the loop filter with the comparator, flip-flop and DAC around it. The model
bench (scripts/model_bench.py) fits it at each corner from the corner's
comparator, DAC and loop-filter decks on the extracted leaves, checks that
Icarus and Verilator give the same bits, and sweeps it under Verilator
(doc/notes/model.md). The density bench (scripts/model_bench.py density)
runs the whole modulator on transistors at -400, 0 and +400 mV and the
noiseless model at the same inputs. rtl/binmod_sinc3.sv is the sinc3
decimator, with its testbenches in benches/ and its OpenROAD flow in
flow/binmod_sinc3/ (doc/notes/decimator.md and decimator-flow.md).

## Using it

```
make netlist              # leaf netlists into build/
make layout               # draw the five leaves and the macro, Magic's DRC count of each, the LEF
make pex                  # the extractions the benches simulate: merged fingers, the filter's small couplings on VSS, the reduced filter
make rules                # LU.b and wide-metal spacing on every drawn GDS
make tran                 # density bench on the schematic: densities at -400, 0, +400 mV, start-up, power, model agreement
make tran CORNER=ss_1v08_125
make extract              # density and offset on the extracted leaves
make offset SEEDS=20      # comparator mismatch bench (schematic)
make model CORNER=ff_1v32_m40   # fit the model at a corner, SNDR against amplitude and the DC sweep
make decim                # decimator bench and reset test under Icarus, then the OpenROAD flow
make decim-flow           # the flow alone: slack at slow and fast, route violations
make mismatch             # density at typical with 5 fixed mismatch seeds (schematic), each seed's error
make crossings            # density and the short benches at the crossing corners, outside CI
make offset-share         # each device group's share of the offset sigma (schematic), outside CI
make chop SEEDS=20        # the chopped pair over mismatch seeds, outside CI, into doc/records/chop*.csv
make record RUN=build/signoff/binmod EXTRA_RUNS="build/signoff/binmod_macro build/signoff/binmod_inmux"   # a finished run's figures into doc/records/
make datasheet            # doc/datasheet.md and its figures from doc/records/ alone
make check                # pytest, the layout rules, then signoff run on every configuration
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
IHP SG13G2 PDK under PDK_ROOT, and Python with NumPy, pytest, matplotlib and
KLayout's module. `signoff run signoff/binmod.toml` runs every modulator bench
at the four corners on the extracted leaves and holds each figure to the
specification. `signoff run signoff/binmod_macro.toml` checks the drawn macro
(KLayout's DRC deck, netgen's LVS against build/binmod_macro.spice,
extraction, the LEF) and runs the power deck on its extraction, and
signoff/binmod_core.toml, binmod_lf.toml, binmod_dac.toml, binmod_clkbuf.toml
and binmod_inmux.toml check each leaf alone with its own rows. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints with the reason for
each entry. CI (.ci/run) installs what it uses, rebuilds the datasheet from
its records and fails if its text changes, and calls `make check`.
