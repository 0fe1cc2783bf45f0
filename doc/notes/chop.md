# Chopped pair on transistors

In the chopped mode a channel is converted twice. The straight phase
(CHOP = 0) passes VINkP to INP and VINkN to INN, and the crossed phase
(CHOP = 1) swaps them, so the modulator converts -Vin and the sequencer
inverts BS ahead of the decimator. The mean of the two results keeps the
input, and every error that keeps its sign when the input flips cancels:
the comparator's offset, the DAC's asymmetry, rfb and rsh mismatch and the
common mode turned differential by rin mismatch. Gain and nonlinearity flip
with the input and remain.

The chop_residual bench measures what is left on transistors. Its row,
chop_residual_pct in signoff/binmod.toml, holds the residual to 0.03 % FS
at tt_1v20_27 on the fixed mismatch seeds 1 and 2.

## Bench

chop_residual is a command bench (`python3 scripts/model_bench.py chop`).
It runs benches/chop.sp twice on one mismatch draw: binmod_macro with
channel 0 selected at +20 mV, once with CHOP low and once with CHOP high,
the two side by side, each a 160 µs transient from a balanced start (.ic at 0.30 V on x1p, x1n,
zp, zn, outp and outn). The other three channels sit at the 0.6 V common
mode through 1 kΩ. SEL and CHOP reach their levels at 10 ns, before the
first clock rise at 100 ns. All five leaves are simulated as extracted,
the matrix from build/binmod_inmux.pex.spice, and the bench fails when the
cells that signoff hands it have no binmod_inmux. We run at +20 mV and not
at 0 V because a noiseless loop at 0 V sits in its idle tone, where a small
offset does not move the density at all.

Each phase's density is taken with the usual window (a triangle over the
256 cycles after the first 64). The crossed density d is read as 1 - d,
and both are compared with 0.5 + Vin/2:

| Figure | Meaning |
|---|---|
| error_straight_pct, error_crossed_pct | each phase's error, the crossed one after inversion (% FS) |
| residual_signed_pct, residual_pct | the mean of the two errors, and its size, which the row judges (% FS) |
| filter_in_straight_mv, filter_in_crossed_mv | INP - INN over the window, which must turn over on the crossed phase |
| c1_start_*_mv, c2_start_*_mv | charge across c1 and c2 at the first time point, at most 2 mV |
| model_d_p20, model_d_p21, resolution_pct | the noiseless model's density at 20 and 21 mV and their difference |

The model is fitted in the same run, on the same draw, as in the density
bench. Its step for 1 mV shows how finely the window resolves the input
there.

Half the difference of the two errors is the part that cancels, which is
the seed's offset referred to the input in % FS. The residual is what the
pair reports.

## The row's two seeds

Run folder build/signoff/chop.try, extracted leaves with the reduced filter
as it stood then (22 rppd devices), tt_1v20_27:

| Figure | Seed 1 | Seed 2 |
|---|---|---|
| error_straight_pct | -0.0552 | -0.2672 |
| error_crossed_pct | +0.1083 | +0.3203 |
| half difference, the cancelled offset (% FS) | -0.0818 | -0.2937 |
| residual_pct | 0.0265 | 0.0265 |
| filter_in straight / crossed (mV) | +19.960 / -19.959 | +19.963 / -19.957 |
| c1, c2 at the start (mV) | 1.7e-13, 0 | 1.7e-13, 0 |
| model_d_p20 / model_d_p21 | 0.509993 / 0.510477 | 0.506844 / 0.507328 |
| resolution_pct | 0.0484 | 0.0484 |

In CI's run of cdcea68, on the reduced filter that the modulator benches
use now, the row read 0.0068 and 0.0098 % FS on seeds 1 and 2, the same as
seeds 1 and 2 of chop.seeds below. In chop.try the row is met, at 0.0265 %
FS against 0.03. The pair cancels offsets of
1.6 and 5.9 mV at the input down to 0.53 mV. The filter's input is 0.2 %
below the 20 mV at the pins, which is the 1 kΩ source and about 200 Ω of
gate against rin, and it turns over exactly on the crossed phase. The
balanced start holds through the macro's hierarchy. The model moves 0.0484
% FS for 1 mV, so the window follows the input there with 97 % of its
ideal slope.

That both seeds give exactly the same residual is a property of the window
and not of the circuit. Densities move in steps of 1/16,512 of the window's
weight (0.0061 % FS), and the two pairs differ in their straight and
crossed densities by the same 339 steps. Taken over other windows of the
same bitstreams, the residual moves by several steps (seed 1 / seed 2, %
FS):

| Window (cycles) | Seed 1 | Seed 2 |
|---|---|---|
| 64 to 320, the bench's | +0.0265 | +0.0265 |
| 96 to 320 | +0.0074 | -0.0202 |
| 128 to 320 | -0.0120 | -0.0496 |
| 64 to 256 | +0.0363 | +0.0148 |

A real gain error at +20 mV would keep its sign and size from window to
window. The residual is the window's pattern, which the 0.03 % FS row
reads with little margin.

## Twenty seeds

`make chop SEEDS=20` runs chop_residual over mismatch seeds 1 to 20 at
tt_1v20_27 into build/signoff/chop.seeds, JOBS samples at a time, and
scripts/chop_records.py writes each seed's errors and their σ to
doc/records/chop.csv. At about 31 min of CPU a sample the 20 seeds take
about 10 h of CPU. So far `make chop SEEDS=8 JOBS=4` has run seeds 1 to 8
(47 min of wall time on eight cores, commit 66dbbb4), and the σ below is of
those eight. Seeds 1 to 4 gave the same figures as in an earlier run that
was stopped after them.

Run folder build/signoff/chop.seeds, extracted leaves with the reduced
filter, tt_1v20_27, in % FS:

| Seed | Straight error | Crossed error | Residual |
|---|---|---|---|
| 1 | -0.0613 | +0.0477 | -0.0068 |
| 2 | -0.2188 | +0.1991 | -0.0098 |
| 3 | -0.0007 | -0.0310 | -0.0159 |
| 4 | +0.1870 | -0.2066 | -0.0098 |
| 5 | -0.0916 | +0.0841 | -0.0038 |
| 6 | +0.0598 | -0.0916 | -0.0159 |
| 7 | +0.0841 | -0.1097 | -0.0128 |
| 8 | +0.0114 | -0.0189 | -0.0038 |
| Mean | -0.0038 | -0.0159 | -0.0098 |
| σ | 0.123 | 0.126 | 0.0049 |

The unchopped error, the straight phase alone, spreads by 0.123 % FS σ. The
pair takes that down to 0.0049 % FS σ and 0.016 % FS at worst, about 25
times less. Every seed starts balanced, and the filter's input turns over
between the phases.

## The window's own pattern

The chopped residual is read against what the window does to a loop with
nothing but an offset. For each seed we run the noiseless model, fitted
in seed 1's run of chop.seeds with only OFFSET changed, for 266,240 cycles
at +20 mV and at -20 mV. The first 320 cycles give the window's densities, as
in the bench, and the 262,144 cycles after the first 4,096 give the
long-run densities. doc/records/chop_pattern.csv holds each run.

The offsets are the eight seeds' comparator offsets, from each seed's own
fit. comp_offset draws its mismatch on the core alone and the macro's deck
on all five leaves, so the core's devices need not get the same draw, and
seed 4's pair cancels -1.0 mV where comp_offset reads +1.5 mV. The model is
therefore also run at each seed's equivalent offset, the one at which its
half difference equals the pair's (1 mV at the comparator moves the model's
half difference by 0.183 % FS).

| Offsets | Count | Window residual σ | Worst window residual | Worst long-run residual |
|---|---|---|---|---|
| comparator offsets of seeds 1 to 8 | 8 | 0.0088 | 0.0205 | 0.0067 |
| equivalent offsets of seeds 1 to 8 | 8 | 0.0074 | 0.0205 | 0.0044 |

All figures are % FS from the model. The long-run residual is the model's
own gain and nonlinearity at 20 mV, and the window adds its pattern. The
transistors' chopped σ of 0.0049 % FS over eight seeds is within the
window's pattern σ of 0.0074 to 0.0088 % FS, so on these seeds the pair
leaves nothing that the window can resolve. With the earlier run's
comparator offsets of all 20 seeds (build/signoff/chop.offsets) the
pattern σ was 0.0078 % FS and its worst 0.0205 % FS. The row's limit of
0.03 % FS is 1.5 times the worst pattern residual of the model, and the
transistor pair reached 0.0265 % FS on an earlier filter netlist, so the
row can fail on the pattern alone.

## CPU

One transient of chop.sp took 816 to 1,009 s of ngspice CPU
(ngspice_cpu.txt in each phase's folder of chop.try and chop.seeds), on
eight cores that other runs kept loaded to six to eight. It takes about
167,000 time points. The fit's decks add about 75 s (comp_offset and
comp_delay about 32 s each) and Verilator and the model 10 to 14 s
(command_cpu_s), so one sample is about 31 min of CPU. The two phases now
run side by side, one ngspice thread each, so a sample takes about half
that in wall time. The row holds two samples, because signoff takes no
single one (a row with samples = 1 is refused with "needs samples, 2 or
more"), so chop_residual cost CI's run of cdcea68 72.2 min of CPU, its
transients 16.9 to 17.4 min each with every core busy, against the 16 min
planned for one seed. CPU differs by about 1.6 times between machines, so
on a slower one a phase can take close to 30 min, and the bench's time-out
is 90 min.

## Failures met

The first run of chop.try stopped after the straight phase of both seeds,
about 15 min in. The deck measured the filter's input with `meas tran
... avg v(xmacro.inp,xmacro.inn)`, and ngspice's meas finds no vector for a
differential v(a,b) of hierarchical nets, so filter_in_mv was printed empty
and the bench stopped on the missing figure. The deck now forms the
difference with `let` and measures that vector.

`make chop` depends on the extracted leaves, and scripts/reduce_filter.py
had been edited since build/binmod_lf.reduced.spice was written, so make
wrote the reduced filter again before the 20 seeds started. chop.try and
chop.seeds therefore ran on two revisions of the reduced filter (22 and 38
rppd devices), which is why seeds 1 and 2 give 0.0265 % FS in one folder
and 0.0068 and 0.0098 % FS in the other. A small change in the filter's
netlist moves the bits, and with them the window's pattern.
scripts/chop_records.py now checks that every seed of a run had the same
cells, and says so in chop.csv.
