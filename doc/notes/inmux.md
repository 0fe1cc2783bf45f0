# Input switch matrix

binmod_inmux joins one of four differential channels to the loop filter's
INP and INN. It is one level of transmission gates. Each output node is joined
to both pins of every channel, through the straight gate (VINkP to INP, VINkN
to INN) for CHOP = 0 and through the crossed gate (VINkP to INN, VINkN to INP)
for CHOP = 1. That makes 16 gates, of which exactly two conduct. A decoder of
SEL0, SEL1 and CHOP drives each gate's NMOS from an enable (en0s … en3x) and
its PMOS from the complement (en0s_b … en3x_b).

Only one on-resistance sits in series with rin, and every off channel touches
both output nodes through both of its pins, so its leakage mostly arrives as
common mode. The cell is drawn (doc/notes/inmux-layout.md), and every figure
below that names a run is from its extraction unless it says otherwise.

## Gates

Every gate is an NMOS of 32 µm (8 fingers) and a PMOS of 64 µm (16 fingers),
both sg13_lv at L = 0.35 µm, with bodies on VSS and VDD.

The gate is weakest near the middle of the pin range, where both devices sit
close to threshold, and worst at ss_1v08_m40. The kit's lv devices have a
higher threshold at their shortest length, so a longer gate is stronger there.
We picked the length from a scan of a single gate on the kit's models
(benches/inmux_length_scan.sp, run build/signoff/inmux.scan2). Each gate was
swept from 0.1 to 1.1 V in 5 mV steps into a 10 µA sink, and the peak of its
resistance is the figure. The off leakage is from a pin at 1.1 V into a node
at 0.2 V at ss_1v08_125, where a full-scale pin is above VDD.

| NMOS / PMOS width (µm) | L (µm) | Peak Ron, ss_1v08_m40 (Ω) | at pin (V) | Peak Ron, ss_1v08_125 (Ω) | Off leakage, ss_1v08_125 (nA) |
|---|---|---|---|---|---|
| 32 / 64 | 0.13 | 2371 | 0.565 | 286 | 30.5 |
| 32 / 64 | 0.20 | 706 | 0.575 | 234 | 26.8 |
| 32 / 64 | 0.25 | 531 | 0.590 | 239 | 24.7 |
| 32 / 64 | 0.30 | 471 | 0.605 | 253 | 23.0 |
| 32 / 64 | 0.35 | 452 | 0.615 | 272 | 21.6 |
| 32 / 64 | 0.40 | 448 | 0.625 | 292 | 20.4 |
| 32 / 64 | 0.50 | 465 | 0.640 | 336 | 18.5 |
| 32 / 64 | 0.70 | 530 | 0.655 | 428 | 15.9 |
| 60 / 120 | 0.13 | 1282 | 0.560 | 153 | 57.3 |
| 60 / 120 | 0.30 | 251 | 0.605 | 135 | 43.1 |

At the shortest length even the 60/120 µm gate peaks at 1.28 kΩ, in a narrow
bump near 0.56 V, so inmux_ron steps 10 mV. The resistance at
ss_1v08_m40 bottoms out between 0.35 and 0.4 µm, and 0.4 µm gains under 1 %
for a longer row. Longer gates also leak less from a pin above VDD. The
32/64 µm width keeps the peak a quarter under the 600 Ω row with about half
the gate area of 60/120 µm. The same scan puts the drawn cell's own
gate at 451.5 Ω, within 0.01 % of the single gate at 0.35 µm.

## Decoder

The decoder is eight NAND3 gates, one for each enable, each followed by an
inverter, and three input inverters for SEL0_b, SEL1_b and CHOP_b. It is
sized so that a gate turns off fast and on slowly, which is what makes the
switching break-before-make:

- The NAND3's PMOS (2 µm at 0.13 µm) pull en_b up quickly, which turns the
  gate's PMOS off, and its series NMOS (0.5 µm at 2 µm) pull en_b down slowly.
- The inverter's NMOS (2 µm at 0.13 µm) pulls en down quickly, which turns the
  gate's NMOS off, and its PMOS (0.5 µm at 1 µm) pulls en up slowly.

So on any change of SEL or CHOP, both devices of the gate that turns off are
below a tenth of their conduction within about 4 ns of the edge, while the
gate that turns on takes 9 to 50 ns to reach a tenth of its own (Results).

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN0P, VIN0N … VIN3P, VIN3N | input | the four channels, 0.6 V common mode, ±1.0 V differential full scale |
| SEL0, SEL1 | input | channel number, 0 to VDD, from the sequencer on CLK rise |
| CHOP | input | 0: straight, 1: crossed |
| INP, INN | output | to the loop filter's rin |
| VDD | power | 1.08 to 1.32 V, decoder and PMOS bodies |
| VSS | ground | decoder and NMOS bodies |

The pins' places on the drawn cell are in doc/notes/inmux-layout.md.

## Benches

The benches feed the channels through 1 kΩ a pin and load INP and INN with
the schematic loop filter, its DAC inputs at VREF/2.

- inmux_ron has eight matrices, one for each SEL and CHOP, with the selected
  pins swept from 0.08 to 1.12 V in 10 mV steps, so the pins cover 0.1 to
  1.1 V, and 10 µA drawn from each output. Each gate's resistance is its drop
  over its pin's current, so all 16 gates are seen from both sides.
- inmux_leak takes two operating points at each input, the second with 1 µA
  more into each output, which gives each side's series resistance. The error
  is what each output misses of its source level less the load current times
  that resistance, differenced between the sides. The selected channel steps
  through 0, ±0.4, ±0.8 and ±1.0 V with the other channels at +1.0 and then
  -1.0 V. The row reads up to ±0.8 V, and leak_1v_pct is the ±1.0 V figure for
  the datasheet.
- inmux_switch changes SEL0 (channel 0 to 1 at 20 ns and back at 320 ns)
  and CHOP (up at 170 ns, down at 470 ns). Six matrices on the same SEL0 and
  CHOP hold their pins and outputs 10 mV apart either way, which gives each
  gate's conductance over time at pins of 0.1 and 1.1 V (the two channels at
  opposite full scale) and 0.6 V (where an output passes between them). The
  gap runs from the last time a closing gate falls below a tenth of its
  conduction to the first time the opening gate passes a tenth of its
  conduction 145 ns after the edge, which at ss_1v08_125 is within 4 % of its
  final value. A seventh matrix, with channels 0 and 1 at opposite full
  scale through 1 kΩ and the filter as the load, has its VDD swept from 0 in
  10 mV steps before the transient. That is the limit of a slow ramp, and
  the bench reports the VDD at which the current from one channel into the
  other stays below 1 µA.
- inmux_crosstalk has eight matrices on channel 0, one for each CHOP with
  channel 0 driven and one for each CHOP and off channel driven, 1 V
  differential at 2.5 kHz. The figure is the off channel's INP - INN over the
  selected channel's, the worst of both phases and the three off channels, at
  each DC bias: the selected channel at 0, 0.4 and 0.8 V, the off channels at
  0, ±0.8 and ±1.0 V.

## Results

All figures come from `signoff run signoff/binmod_inmux.toml -j 2 --out
build/signoff/xtalk.run` on the extracted layout (Magic, capacitance only,
1283 fF of wiring), with the schematic loop filter as the load. The run
passed DRC, LVS and extraction and met every row but inmux_crosstalk, so it
ended SIGNOFF FAIL (Crosstalk at full scale, below). Its inmux_ron,
inmux_leak and inmux_crosstalk figures equal those of the earlier run
build/signoff/inmux.run to every printed digit.

| Figure | Limit | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|---|
| Peak on-resistance of any gate, pins 0.1 to 1.1 V (Ω) | ≤ 600 | 164.6 | 272.2 | 455.0 | 99.8 |
| Pin voltage at that peak (V) | | 0.78 | 0.67 | 0.62 | 0.92 |
| Leakage error, selected channel up to ±0.8 V (% FS) | ≤ 0.05 | 0.00026 | 0.0041 | 0.00011 | 0.00062 |
| Leakage error at ±1.0 V, for the datasheet (% FS) | | 0.00048 | 0.0158 | 0.00008 | 0.00099 |
| Break-before-make gap on SEL / on CHOP (ns) | ≥ 0.1 | 10.8 / 11.0 | 16.7 / 17.2 | 9.8 / 10.0 | 7.2 / 7.3 |
| Charge between channels on SEL / on CHOP, upper bound (fC) | | 0.9 / 73 | 1.5 / 50 | 1.2 / 69 | 1.0 / 78 |
| Steady conduction between the two channels after a change (nS) | | 3.4 | 428 | 0.04 | 0.22 |
| VDD at which the channels part on a slow ramp (V) | | 0.90 | 0.96 | 0.80 | 0.88 |
| Crosstalk, worst bias (dB) | ≤ -100 | -110.6 | **-83.1** | -132.9 | -132.1 |
| Crosstalk, off channels within ±0.8 V (dB) | | -134.2 | -107.4 | -132.9 | -135.4 |
| Crosstalk, every channel at 0 V (dB) | | -135.1 | -134.1 | -132.9 | -135.6 |

At ff transistors, 125 C and 1.08 V (row inmux_leak_ff_hot) the leakage
error is 0.0218 % FS up to ±0.8 V and 0.143 % FS (2.9 mV) at ±1.0 V. The
worst gap is at ff_1v32_m40 on the 1.1 V pins, where the PMOS turns on
soonest, and it is still 70 times the row.

The gap figures follow from the decoder. The gate that turns off is below a
tenth of its conduction 1.3 to 3.5 ns after the select edge, and the gate
that turns on passes a tenth of its own 8.9 ns (ff_1v32_m40, 1.1 V pins) to
51.5 ns (ss_1v08_125, 0.6 V pins) after it.

The charge on a change of SEL is about 1 fC at every corner. On a change of
CHOP the bound is 50 to 80 fC, but almost all of it is the probes' numerical
residue. For about 2 ns at the edge they read up to 100 µS on the gate that
is turning on while its enable has not yet moved (Failures). At
ss_1v08_125 the two channels stay joined by 0.43 µS of off-gate conduction
at all times, because a 1.1 V pin is above the 1.08 V supply.

While the supply comes up the decoder cannot hold a PMOS off, so every
channel is joined to every other until VDD reaches 0.80 to 0.96 V, with up
to 0.93 mA flowing between two channels at opposite full scale through their
1 kΩ sources. Sensors must tolerate that, or stay unpowered until VDD is up.
The bench sweeps VDD, which is the limit of a slow ramp. The 1 µs ramp that
it replaced gave the same levels within 2 mV at tt_1v20_27 and ff_1v32_m40.

### Simulation time

CPU per corner, one thread, from the ngspice_cpu.txt of each run in
xtalk.run, on the shared machine with five to six other jobs running:

| Bench | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 | Before (inmux.run) |
|---|---|---|---|---|---|
| inmux_ron | 26 s | 27 s | 32 s | 19 s | 20 to 28 s |
| inmux_leak | 9 s | 8 s | 19 s | 9 s, and 7 s hot | 7 to 17 s |
| inmux_crosstalk | 76 s | 71 s | 71 s | 82 s | 99 to 161 s |
| inmux_switch | 127 s | 127 s | 115 s | 108 s | 398 to 422 s |

The whole configuration now takes about 15.5 min of CPU, against about
38 min before, and its spec group ran in 8.1 min of wall time on two cores.

inmux_switch lost a ninth matrix that no figure read. The supply ramp
became a sweep before the transient, and the transient runs 620 ns with
four changes 150 ns apart instead of 1.1 µs with changes 250 ns apart, and
steps up to 1 ns between edges instead of 0.2 ns. Its CPU still varies by
about 15 % from run to run under load, and at 108 to 127 s it is somewhat
above 1.5 min a corner. Most of what remains is the transient (82 of 104 s
of analysis at tt_1v20_27 in xtalk.swI_tt, with the sweep in 5 mV steps),
and there the four edges, where the truncation error holds the step near
0.1 ns. The sweep now steps 10 mV, which halves its points. Three more
levers gave nothing measurable at tt_1v20_27 and were left out: KLU
(116 s, xtalk.swE_tt), the ramp matrix without its filter (111 s,
xtalk.swF_tt), and the ramp matrix doubling as a probe (111 s,
xtalk.swH_tt, which also raised the SEL charge bound from 0.9 to 4.7 fC).
Dropping the two probes at 0.6 V would save about a quarter more. They never
set the gap at any corner today, but we kept them because a redrawn gate
could change that.

| inmux_switch | Before, inmux.run | After, xtalk.sw_tt_1v20_27 | Before, inmux.run | After, xtalk.sw_ff_1v32_m40 |
|---|---|---|---|---|
| Corner | tt_1v20_27 | tt_1v20_27 | ff_1v32_m40 | ff_1v32_m40 |
| Gap on SEL / CHOP (ns) | 10.83 / 11.03 | 10.83 / 11.03 | 7.16 / 7.25 | 7.16 / 7.25 |
| Charge bound (fC) | 73.2 | 72.8 | 78.8 | 78.4 |
| VDD at which the channels part (V) | 0.8957 (1 µs ramp) | 0.8962 (sweep) | 0.8781 (1 µs ramp) | 0.8785 (sweep) |
| CPU (s) | 404 | 123 | 398 | 122 |

inmux_crosstalk solves 15 operating points, one for each bias. It now uses
KLU and starts each operating point from the decoder's logic levels
(.nodeset), so each takes about 20 Newton iterations instead of 70 and no
gmin stepping. The printed figures are the same to the last digit at every
corner.

## Crosstalk at full scale

The crosstalk row misses at ss_1v08_125 only when the selected channel sits
away from zero and the off channel sits near full scale: -90.2 dB with the
selected channel at 0.4 V and -83.1 dB at 0.8 V, both with the off channel at
±1.0 V. With the off channels within ±0.8 V the worst is -107.4 dB, and at
every other corner the worst is -110.6 dB or better.

Take the selected channel at +0.8 V, so INP sits at 1.0 V and INN at 0.2 V,
and an off channel at +1.0 V, so its pins sit at 1.1 and 0.1 V. At 125 C the
off gates are in weak inversion, and the off channel's signal reaches the
outputs in two ways.

- Each pin reaches INP and INN through one off gate each, with 0.1 V across
  one and 0.9 V across the other. DIBL and the approach to saturation make
  the two currents unequal, so part of the signal arrives as a difference.
  At the 1.1 V pin this is the PMOS, whose gate is only 20 mV below the pin,
  and at the 0.1 V pin the NMOS, whose gate is 100 mV below it. For a
  differential signal the two pins' shares add.
- The 1.1 V pin is above the 1.08 V supply and leaks about three times as
  much as the 0.1 V pin, so most of the signal arrives as common mode, about
  160 µV on each output for 1 V on the off channel. INP and INN are each
  held through 1 kΩ and one on-gate, whose resistance differs between
  1.0 V and 0.2 V (136 and 89 Ω), so some of that common mode becomes a
  difference as well, with the opposite sign.

We put both terms in a model built from single devices. The NMOS and PMOS
of a gate were scanned apart, at eight and seven lengths, for their off
currents into outputs at 1.0/0.2 V and 0.8/0.4 V and for their
on-conductance over the pin range (studies/inmux_crosstalk/gate_scan.sp, runs
xtalk.scan3_ss125 and xtalk.scan_ssm40, kit models). The model
(studies/inmux_crosstalk/model.py) scales them by width and adds the two terms through
the selected channel's 1 kΩ and on-resistance. It matches the crosstalk
deck on the schematic within 0.5 dB.

| Gates | Selected channel | Model (dB) | Crosstalk deck, schematic (dB) | Run |
|---|---|---|---|---|
| drawn, 32/64 µm at 0.35 µm | 0.8 V | -83.1 | -83.1 | xtalk.base |
| drawn | 0.4 V | -90.3 | -90.2 | xtalk.base |
| attempt 1a below | 0.8 V | -97.3 | -97.8 | xtalk.a1_split |
| attempt 1a below | 0.4 V | -90.0 | -90.4 | xtalk.a1_split |

In the drawn cell the difference term gives -76.5 µV per volt on the off
channel and the common-mode term +6.8 µV. Longer gates cut the PMOS share of
the difference term but raise the NMOS share, because the lv NMOS threshold
falls with length, and a wider or longer PMOS raises the common-mode term.
The sizing estimates that stood here before scaled the measured -83.1 dB by
the difference term alone, and they are withdrawn.

## Attempts at the crosstalk row

Each attempt is an edited copy of the schematic netlist
build/binmod_inmux.spice in build/xtalk/ATTEMPT, written by
studies/inmux_crosstalk/attempts.py. studies/inmux_crosstalk.toml points the cell
at the copy and runs the project's own decks on it, for example `signoff sim
studies/inmux_crosstalk.toml inmux_crosstalk --corner ss_1v08_125
--schematic -D attempt=a2_tswitch --out build/signoff/xtalk.a2_tswitch`. We
also ran inmux_leak at ss_1v08_125 and at ff transistors, 125 C and 1.08 V,
because both of its limits are at stake. Every figure in this section is
from the schematic. The drawn cell's own schematic is the reference, and its
figures equal those of the extraction (-83.1 dB, 455.0 Ω). The gate area is
the sum of W·L over the 16 gates, and the cell and its layout are unchanged.

| Attempt | Gates | Crosstalk, ss_1v08_125 (dB) | Ron, ss_1v08_m40 (Ω) | Leakage error, ss_1v08_125 / ff hot (% FS) | Gate area (µm²) | Devices | Runs, build/signoff/ |
|---|---|---|---|---|---|---|---|
| drawn | NMOS 32 µm and PMOS 64 µm, both at 0.35 µm | -83.1 | 455.0 | 0.0041 / 0.0219 | 538 | 32 | xtalk.base, xtalk.base_ron, xtalk.base_leak, xtalk.base_leakff |
| 1a, split | NMOS 88 µm at 0.13 µm, PMOS 256 µm at 1.0 µm | -90.4 | 538.1 | not run | 4,279 | 32 | xtalk.a1_split, xtalk.a1_split_ron |
| 1b, split | NMOS 40 µm at 0.15 µm, PMOS 240 µm at 0.7 µm | -104.5 | 533.1 | 0.0106 / 0.0283 | 2,784 | 32 | xtalk.a1b_split, xtalk.a1b_split_ron, xtalk.a1b_split_leak, xtalk.a1b_split_leakff |
| 2, T switch | two gates of 56/112 µm at 0.35 µm in series, the middle to VSS through an NMOS of 2 µm at 0.13 µm | -125.0 | 520.1 | 0.0568 / 0.581 | 1,886 | 80 | xtalk.a2_tswitch, xtalk.a2_tswitch_ron, xtalk.a2_tswitch_leak, xtalk.a2_tswitch_leakff |
| 3, NMOS T | two NMOS of 48 µm at 0.5 µm in series with the middle pulled down as in 2, and one PMOS of 64 µm at 0.5 µm | -110.7 | 507.6 | 0.0571 / 0.519 | 1,284 | 64 | xtalk.a3_half_t, xtalk.a3_half_t_ron, xtalk.a3_half_t_leak, xtalk.a3_half_t_leakff |

Attempt 1, a split of NMOS against PMOS length. From the difference term
alone we took the shortest NMOS, whose threshold is highest, and a long
PMOS, widened until the on-resistance met the row. That was 1a, and it
missed at -90.4 dB, now worst with the selected channel at 0.4 V. Its PMOS,
four times as wide, raises the common mode to 2.7 times the drawn cell's, so
the common-mode term grew to +31 µV and outweighed what the split had saved.
We then let the model search NMOS lengths of 0.13 to 0.5 µm and PMOS lengths
of 0.13 to 1.0 µm, with widths in quarter steps of the drawn ones and the
on-resistance at 540 Ω or less. Its best, 1b, meets the row at every corner
(-121.2 dB at tt_1v20_27, -173.0 dB at ss_1v08_m40 and -141.5 dB at
ff_1v32_m40, runs xtalk.a1b_split_CORNER) and keeps the leakage and on-
resistance rows. It does so by letting the two terms cancel, though. The
model gives -20.0 µV for the difference term and +14.9 µV for the common-
mode term at 0.8 V, and a PMOS 10 % narrower or wider moves its worst case
from -106 dB to anywhere between -108 and -102 dB. Process spread and
mismatch, which we have not simulated, can therefore undo it. Each enable_b
line would drive 7.5 times the drawn PMOS gate area. On the schematic at
ff_1v32_m40 its break-before-make gap is 31.4 ns and its charge bound 402 fC
(xtalk.a1b_split_sw_ff), against 7.2 ns and 78 fC on the drawn cell's
extraction.

Attempt 2, a T switch. Each path is two gates in series, each 1.75 times
the drawn width so that the series on-resistance stays at 520 Ω, and the
middle node is pulled to VSS while the path is off. The off pin then leaks
into VSS, and crosstalk falls to -125.0 dB, 25 dB inside the row. But the
output-side NMOS of every off path has its source on the grounded middle and
its gate at VSS, so it sits at Vgs = 0 and draws current from INP and INN,
more from the higher of the two. inmux_leak then misses at both of its
crossings, by 14 % at ss_1v08_125 and elevenfold at ff hot. Pulling the
middle node to a level near the common mode instead of VSS would avoid this,
but the cell has no such supply.

Attempt 3, a T on the NMOS only. The NMOS share is the larger part of the
difference term, so we made only the NMOS a T and kept a single PMOS at
0.5 µm, which costs less area than attempt 2. Crosstalk falls to -110.7 dB
(the model gave -109.7 dB), but the inner NMOS leaks as in attempt 2 and
inmux_leak misses in the same way.

No attempt is a fix as it stands. Attempt 1b meets the three rows on the
schematic, but only through a cancellation that we cannot yet show to hold.
Drawing it would take 16 gates of a 40 µm NMOS at 0.15 µm (10 fingers) and a
240 µm PMOS at 0.7 µm (60 fingers), 1,120 fingers and 2,784 µm² of gate area
against 384 fingers and 538 µm² now. That is a new floorplan well beyond the
present 5,346 µm² cell, stronger decoder drivers, mismatch samples of the
crosstalk row, a check that the opening gate still settles within
inmux_switch's 145 ns window at ss_1v08_125, and every row again on the
extraction. Attempts 2 and 3 would first need a way to hold the inner NMOS
off, which the cell's two supplies do not give.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| inmux_crosstalk printed nothing on its first run | An ac run at one frequency leaves scalars, and the deck indexed them with [0] | The deck uses the scalars as they are |
| Running worsts could go stale in inmux_leak and inmux_crosstalk | Each op or ac run starts a new plot, so a vector made before the loop is not the one that later lines update | The running worsts are control variables. inmux_leak printed the same figures before and after, because its cases come in mirrored pairs |
| inmux_ron never put a pin at 1.1 V | The sweep ran 0.1 to 1.1 V at the source, and the pins sit 10 to 12 mV below it | The sweep runs 0.08 to 1.12 V |
| inmux_switch's charge read 105 to 147 fC at ss_1v08_125 | It integrated the path's conduction over 245 ns after each change, which at 125 C is mostly the steady 0.43 µS of the off gates (105 fC) | The steady conduction after the change is taken out and printed apart. The figure is now called an upper bound, because the probes' residue at the CHOP edges remains in it |
| inmux_crosstalk misses at ss_1v08_125 (-83.1 dB) | Off gates in weak inversion at 125 C, with INP and INN 0.8 V apart (Crosstalk at full scale) | Not fixed in the drawn cell. Three design changes were tried on copies of the schematic (Attempts at the crosstalk row) |
| inmux_switch printed nothing once the ramp became a sweep (xtalk.swB_tt) | The sweep ran after the transient and started a new plot, so the vector ok was gone | The sweep runs first and keeps its results in control variables |
| Attempt 1a read -90.4 dB where the difference term alone gave -95.7 dB | The common-mode term, turned into a difference by the unequal on-resistance at INP and INN, was left out | The model takes both terms, and attempt 1b was chosen with it |
| Attempts 2 and 3 miss inmux_leak by up to elevenfold | The inner NMOS of every off T sits at Vgs = 0 between an output and the grounded middle | Not fixed, because the cell has no supply near the common mode |
