# Modulator on transistors

spice/binmod.spice joins the four leaf cells into the modulator. The benches
in benches/ drive it as the specification's test conditions describe: inputs
through 1 kΩ a side at a 0.6 V common mode, the clock from a 1 ns-edge source
through 100 Ω, VREF through 10 Ω, VDD through 1 Ω and 20 fF on BS. The
density bench's 0 V run starts at power-on. Every other modulator run starts
at full supply with .ic on x1p, x1n, zp, zn, outp and outn at 0.30 V, so the
filter starts balanced. The ones-density is taken by binmod_meas from BS at
each CLK rise, with a triangular weight over the 256 cycles after the first
64.

## Density bench

The density bench gives every modulator figure of a corner from three
transients. It is a command bench (`python3 scripts/model_bench.py
density`) that runs benches/density.sp at -400, 0 and +400 mV, each run in a
folder and an ngspice process of its own, one after the other on one thread,
so signoff counts the bench as one job. The bench sets the deck's vin and
power_on parameters for each run. It then fits the noiseless model at the
corner from the same decks as the model bench (the loop filter's devices,
dac_ron, loop_timing, comp_offset and comp_delay) and runs it under
Verilator for the same 320 cycles at the same three inputs, with the same
window and weights.

| Figure | Meaning | Row |
|---|---|---|
| d_m400, d_0, d_p400 | ones-density of each run | |
| error_pct | worst error of the three against 0.5 + Vin/2 V (% FS) | function_typical, density_error |
| error_0_pct | error of the 0 V run, which starts at power-on (% FS) | startup |
| power_uw | VDD and VREF over the window, the highest of the three runs (µW) | power |
| power_vdd_uw, power_vref_uw | the split of that same run (µW) | |
| power_m400_uw, power_0_uw, power_p400_uw | each run's total (µW) | |
| agreement_pct | worst difference between the model's and the transistors' densities (% FS) | model_agreement |
| c1_start_m400_mv and so on | voltage across c1 and c2 at the first time point of each run | checked by the bench |

### Start of each run

At 0 V the run starts at power-on: VDD and VREF ramp from 0 V in 5 µs, and
the deck sets no .ic. With both inputs at the same level the operating point
leaves no differential charge on the filter, so this run is also the
start-up case. At ±400 mV a power-on start would leave 109 to 150 mV across
c1 and c2, which the loop works off only after about 150 cycles, well past
the 64 cycles that the window discards. Those two runs start balanced, with
.ic at 0.30 V on x1p, x1n, zp and zn (and on outp and outn). The .ic reaches
the filter's nets through those names, so the drawn filter must keep them
as labels. The bench reads the voltage across c1 (x1p - x1n) and c2 (zp -
zn) at the first time point of each run, and fails when a balanced run
starts with more than 2 mV on either. A label that went missing would show
up there rather than as a few % FS of density error.

At tt_1v20_27 (the run below) the check reads:

| Run | Start | c1 (mV) | c2 (mV) |
|---|---|---|---|
| -400 mV | balanced | 5.6e-14 | 0 |
| 0 V | power-on | -3.1e-7 | -1.4e-6 |
| +400 mV | balanced | 2.2e-13 | 0 |

### Results at tt_1v20_27

From `signoff sim signoff/binmod.toml density --corner tt_1v20_27 --out
build/signoff/density_tt`, with the extracted core and the schematics of the
other leaves. The model was fitted at the same corner in the same run.

| Figure | Value | View |
|---|---|---|
| d_m400, d_0, d_p400 | 0.30045, 0.50000, 0.69913 | extracted core |
| error_pct | 0.087 % FS | extracted core |
| error_0_pct | 0.000 % FS | extracted core |
| power_uw (the 0 V run) | 11.78 µW (VDD 10.51, VREF 1.26) | extracted core |
| power at -400 mV and +400 mV | 11.24 and 11.28 µW | extracted core |
| model d_m400, d_0, d_p400 | 0.30014, 0.50000, 0.69973 | model |
| agreement_pct | 0.061 % FS | model against extracted core |
| speed | 488,200 model cycles a second against 0.99 on transistors | model, extracted core |

Every row that reads the bench is met with wide margin. The 0 V run draws
the most because its loop settles into the 1100 pattern (127 changes of BS
in the 256 cycles of the window, against 81 and 86 at -400 and +400 mV).
The former power deck started balanced at 0 V and gave 11.24 µW in CI's run
of f909abc. The macro's power deck, which still starts balanced at 0 V, saw
an irregular pattern with 102 changes (below).

### CPU

The same run took 17 min 17 s of wall time and 1,039 s of CPU (user and
system of the whole command, GNU time) on this eight-core machine, shared
with other work and with the macro's power deck beside the first two
transients. `python3 scripts/cpu_table.py build/signoff/density_tt` counts
17.24 min, all but the loop filter's fixture deck.

| Part | CPU (s) |
|---|---|
| density_m400 | 332.0 |
| density_0 | 321.3 |
| density_p400 | 315.4 |
| comp_offset (fit) | 28.6 |
| comp_delay (fit) | 22.0 |
| loop_timing (fit) | 6.8 |
| dac_ron (fit) | 0.2 |
| Verilator and the model runs (command_cpu_s) | 8 |

One transient costs 315 to 332 s (5.3 to 5.5 min) here, so a corner costs
about 3.2 transients. For the same rows CI ran eight transients at
tt_1v20_27 (three in density, one each in startup and power, three in
agreement), 44.9 min in the CPU table of CI's run below, and the
configuration now runs 12 modulator transients for these rows where it ran
29.

### The macro's power deck

benches/power.sp runs under signoff/binmod_macro.toml, one transient at 0 V
with the balanced start, and its post step (`python3 -m binmod_meas
density_0`) prints the run's own ones-density. The project's row
density_error_0 holds that error within 0.25 % FS, so that a clock or Q edge
coupled onto x2 by the macro's wiring shows. The macro signs off on Magic's
extraction of the whole drawn macro with each MOS's fingers merged, every
coupling capacitor of the filter and of the wires between the leaves kept.

| Figure | Schematic macro | Extracted macro |
|---|---|---|
| power_uw | 8.07 µW (VDD 6.82, VREF 1.25) | 12.64 µW (VDD 11.08, VREF 1.56) |
| d_0 | 0.50006 | 0.5 |
| error_0_pct | 0.006 % FS | 0 % FS |
| CPU | 296 s (ngspice) | 814 s (GNU time, whole command) |

Both are `signoff sim signoff/binmod_macro.toml power --corner tt_1v20_27`,
the schematic one before the macro was drawn and the extracted one at
c80f205, on this eight-core machine with other simulations beside it. The
extracted macro's power is 0.86 µW over the leaves' own extraction in the
density bench (11.78 µW at 0 V, schematic filter, DAC and clock buffer),
about the wires between the leaves and the drawn DAC and clock buffer.

### CPU of the drawn filter

With every leaf extracted, a modulator transient took about 2.4 times as
long as with the schematic filter of ten devices. To see why, the power
deck's first 20 µs (40 cycles) ran on its own at tt_1v20_27 with each
variant of the filter below, every other leaf extracted as in binmod.toml,
one ngspice thread each, four at a time (GNU time, user and system):

| Filter | CPU for 20 µs (s) |
|---|---|
| The schematic of ten rppd devices, before the filter was drawn | 40.3 |
| The schematic of 150 unit strips | 53.5 |
| Magic's extraction, 150 strips and 2,253 capacitors | 96.0 |
| The same with capacitors under 0.1 fF dropped | 70.3 |
| The same with capacitors under 1 fF dropped | 65.8 |
| The same with capacitors under 1 fF moved onto VSS at both nets | 63.2 |
| The same with every capacitor on an inner net moved onto VSS | 60.7 |
| The whole extracted macro, every capacitor kept | 100.2 |

The 150 strips cost about 13 s over ten devices (each rppd is an r3_cmc
instance with a thermal node), and the couplings between the strips' joints
cost 35 s more. Those couplings are 0.1 to 1 fF each between nets that sit
near 0.3 V with slow signals. The filter's extraction in binmod.toml is
therefore Magic's with every capacitor under 1 fF moved onto VSS at both of
its nets and every net's capacitance to VSS joined into one
(scripts/fold_caps.py, `make pex`). It keeps each net's load, so it holds
all of Magic's capacitance, and drops only couplings under 1 fF. A
transient then costs about 1.6 times what it cost with the ten-device
schematic filter. Longer unit strips (120 kΩ, five a role and side) would
take about 100 of the 150 strips away, worth about 10 s of the 63 s above,
but they would not fit the row under the capacitors without bends, and the
filter was not redrawn for it. The macro keeps every capacitor, because its
own 0 V row is there to see small couplings onto x2.

## Results with the extracted core

The comparator core is now drawn, and every modulator bench simulates its
extraction (capacitance only) with the schematics of the clock buffer, the
DAC and the loop filter. The figures below come from `signoff run
signoff/binmod.toml` in CI's script (.ci/run in a fresh clone), with the
comparator 18 times the first cut's widths, its evaluate pulse, and the loop
filter at 60 pF floating. Densities are ones-densities, and the error is
against 0.5 + Vin/2 V in % of full scale.

| Corner | d at -400 mV | d at 0 V | d at +400 mV | density error | startup error |
|---|---|---|---|---|---|
| tt_1v20_27 | 0.300630 | 0.499879 | 0.699128 | 0.087 | 0.030 |
| ss_1v08_125 | 0.300690 | 0.500000 | 0.699552 | 0.069 | 0.012 |
| ss_1v08_m40 | 0.300206 | 0.500000 | 0.699370 | 0.063 | 0.061 |
| ff_1v32_m40 | 0.300266 | 0.500121 | 0.699188 | 0.081 | 0.018 |

| Corner, temperature | d at 1.08 V | d at 1.32 V | shift (% FS) |
|---|---|---|---|
| tt_1v20_27, -40 C | 0.699370 | 0.699128 | 0.024 |
| tt_1v20_27, 125 C | 0.699431 | 0.699128 | 0.030 |
| ss_1v08_125, -40 C | 0.699370 | 0.698765 | 0.061 |
| ss_1v08_125, 125 C | 0.699552 | 0.699128 | 0.042 |
| ff_1v32_m40, -40 C | 0.699310 | 0.699188 | 0.012 |
| ff_1v32_m40, 125 C | 0.699249 | 0.699128 | 0.012 |

Power from VDD and VREF at 0 V input, tt_1v20_27: 21.2 µW, against 18.2 µW
on the schematic and 8.41 µW for the first modulator. Every row is met with
wide margin at every corner.

Without mismatch the schematic gives 0.300509, 0.500061 and 0.699249 at
tt_1v20_27, an error of 0.075 % FS (the nominal run of `make mismatch`).
Under mismatch (`make mismatch`, five fixed seeds, schematic) the error runs
from 0.117 to 0.202 % FS and the density at 0 V from 0.49915 to 0.50145. A
comparator offset reaches the input divided by the first pole's gain of
0.273, so the 0.76 mV offset sigma of the extracted core is about 2.8 mV at
the input, or 0.14 % FS, which is the size of that spread.

## Results of the first modulator, on the schematic

From `signoff run signoff/binmod.toml` on the schematic of every block, with
the first-cut comparator core, its estimated wire loads, and the loop filter
at 30 pF floating. Densities are ones-densities;
the error is against 0.5 + Vin/2 V in % of full scale.

| Corner | d at -400 mV | d at 0 V | d at +400 mV | density error | startup error |
|---|---|---|---|---|---|
| tt_1v20_27 | 0.300751 | 0.500061 | 0.699007 | 0.099 | 0.042 |
| ss_1v08_125 | 0.300690 | 0.500061 | 0.699249 | 0.075 | 0.000 |
| ss_1v08_m40 | 0.300751 | 0.500061 | 0.699128 | 0.087 | 0.012 |
| ff_1v32_m40 | 0.301235 | 0.500061 | 0.698704 | 0.130 | 0.000 |

| Corner, temperature | d at 1.08 V | d at 1.32 V | shift (% FS) |
|---|---|---|---|
| tt_1v20_27, -40 C | 0.699128 | 0.699067 | 0.006 |
| tt_1v20_27, 125 C | 0.699249 | 0.699007 | 0.024 |
| ss_1v08_125, -40 C | 0.699128 | 0.699188 | 0.006 |
| ss_1v08_125, 125 C | 0.699249 | 0.699188 | 0.006 |
| ff_1v32_m40, -40 C | 0.698765 | 0.698704 | 0.006 |
| ff_1v32_m40, 125 C | 0.698946 | 0.698946 | 0.000 |

Power from VDD and VREF at 0 V input, tt_1v20_27: 8.41 µW.

The gain error is small and of one sign: the density runs about 0.1 % FS
short of the ideal at ±400 mV. Part of it is the 1 kΩ source resistance
(0.03 % FS) and the DAC's on-resistance (under 0.05 %), and the rest is the
passive loop's own error, which the behavioural script puts at up to 0.11 %
FS. The triangular window resolves about 0.006 % FS, so the shift figures
are a bit or two in the window.

## Simulator settings

The configuration runs every deck with `method=gear reltol=1e-4
abstol=1e-10 trtol=3 rshunt=1e12`, one thread a run, and the modulator
transients with a 5 ns step limit (`tran 20n 160.5u 0 5n`).

One 320-cycle transient (the density deck at 0 V, tt_1v20_27, one thread,
nothing else running) takes 127 s of CPU with these settings, against a
budget of 90 s. The budget is not met. The CPU figures below are from hand
ngspice runs of the deck that signoff wrote, on the schematic. On the way:

| Settings | CPU for one transient | Outcome |
|---|---|---|
| 20 ns steps, abstol 1 pA | 75 s | the first density runs at tt_1v20_27 stalled after clock edges |
| 5 ns step limit, rshunt 1 TΩ | 103 s | five of 29 transients stalled in the first full signoff run |
| 5 ns step limit, trtol 3, abstol 100 pA | 127 s | no stall in 29 transients and 48 stress runs |

Saving only CLK, BS and VDD keeps the output small. The time goes into the
comparator's decisions and the clock edges, where the steps fall to a few
ps. The full configuration runs 29 modulator transients, about 12 minutes of
wall time on eight cores.

## CPU time

ngspice 45 prints no CPU time of its own in a batch run with a .control
block (`rusage` gives the elapsed time only), so every deck ends its
.control block with `shell python3 $ROOT/scripts/ngspice_cpu.py`. The script
finds the ngspice process among its parents and writes that process's user
and system seconds into ngspice_cpu.txt in the run folder, as
`ngspice_cpu_s 26.39`. A deck that returns early (comp_offset at its bound)
runs the same line before its `quit`. The decimator flow prints its
children's CPU time as flow_cpu_s.

scripts/cpu_table.py reads a finished run folder and prints CPU minutes by
bench and corner, with the samples of a corner summed, each fault's runs on
lines of their own and a total:

    python3 scripts/cpu_table.py build/signoff/binmod

It only counts. It exits non-zero with the reason when a deck's run folder
has no ngspice_cpu.txt, when that file or a command's own CPU line can't be read,
or when a run folder has no run.log, because a run that stopped early
leaves exactly those gaps. It does not see:

- signoff's own work: netlists, the kit's model sections, extraction, DRC
  and LVS, and the post scripts (binmod_meas);
- the model bench's fixture deck for the loop filter's devices, which it
  writes itself.

The model and density benches substitute $ROOT in the decks they copy, so
those decks record their own CPU in folders of their own below the bench,
and the bench prints the rest of its children's CPU (Verilator, Icarus and
the model runs) as command_cpu_s. The decimator flow prints its children's
as flow_cpu_s. The Icarus decimator benches print neither, and are listed
under the table as not counted.

It was tried on the folders of `signoff sim` runs of comp_offset with 20
samples at tt_1v20_27 (comparator notes, offset search). GNU time measured
the user and system time of each whole command:

| Run | cpu_table (min) | GNU time (min) |
|---|---|---|
| Extracted core | 10.01 | 10.09 |
| Schematic, `--schematic` | 9.14 | 9.22 |
| Extracted core with the planted comp_input_default_size fault | 10.47 | 10.55 |

The difference of about 5 s is signoff's own share. The table of a whole
CI run will be made from CI's own folder, whose fault runs have not been
read yet, so the grouping of fault lines rests on the folder name before
spec/.

### CI's CPU by bench

`.ci/run` in a fresh clone of f909abc (empty HOME, the shared folder beside
it, eight cores) exited 0 in 50 min 46 s of wall time and 17,161 s (286 min)
of CPU, user and system of every child by GNU time (`/usr/bin/time -v bash
.ci/run`). The crossing, mismatch and offset-share studies ran beside it for
its first ten and last ten minutes. A second run of 6dca6c9 (docs and
records only changed) with the machine to itself took 47 min 50 s and
17,536 s (292 min), and its table totals 286.2 min, so the load beside the
first run did not raise its figures. The
table below is `python3 scripts/cpu_table.py build/signoff/binmod` on that
run's folder. It covers signoff/binmod.toml alone; binmod_core.toml's DRC,
LVS and four comp_delay runs took about 2 min more.

| Bench | Corner | Runs | CPU (min) |
|---|---|---:|---:|
| agreement | ff_1v32_m40 | 1 | 17.75 |
| agreement | ss_1v08_125 | 1 | 16.55 |
| agreement | ss_1v08_m40 | 1 | 18.08 |
| agreement | tt_1v20_27 | 1 | 17.45 |
| comp_delay | ff_1v32_m40 | 1 | 0.41 |
| comp_delay | ff_1v32_m40_temp_125_vdd_1.08 | 1 | 0.39 |
| comp_delay | ss_1v08_125 | 1 | 0.40 |
| comp_delay | ss_1v08_m40 | 1 | 0.41 |
| comp_delay | tt_1v20_27 | 1 | 0.41 |
| comp_offset | tt_1v20_27 | 20 | 14.73 |
| decim_flow | tt_1v20_27 | 1 | 4.40 |
| density | ff_1v32_m40 | 1 | 16.82 |
| density | ss_1v08_125 | 1 | 15.68 |
| density | ss_1v08_m40 | 1 | 17.15 |
| density | tt_1v20_27 | 1 | 16.59 |
| density_shift | ff_1v32_m40_temp_-40 | 1 | 10.72 |
| density_shift | ff_1v32_m40_temp_125 | 1 | 9.86 |
| density_shift | ss_1v08_125_temp_-40 | 1 | 11.55 |
| density_shift | ss_1v08_125_temp_125 | 1 | 10.75 |
| density_shift | tt_1v20_27_temp_-40 | 1 | 11.40 |
| density_shift | tt_1v20_27_temp_125 | 1 | 10.54 |
| model | ff_1v32_m40 | 1 | 1.95 |
| model | ss_1v08_125 | 1 | 1.87 |
| model | ss_1v08_m40 | 1 | 1.96 |
| model | tt_1v20_27 | 1 | 2.00 |
| power | tt_1v20_27 | 1 | 5.34 |
| startup | ff_1v32_m40 | 1 | 5.52 |
| startup | ss_1v08_125 | 1 | 5.11 |
| startup | ss_1v08_m40 | 1 | 5.71 |
| startup | tt_1v20_27 | 1 | 5.47 |
| model (faults/c2_small/run) | ff_1v32_m40 | 1 | 1.99 |
| model (faults/c2_small/run) | ss_1v08_125 | 1 | 1.87 |
| model (faults/c2_small/run) | ss_1v08_m40 | 1 | 1.96 |
| model (faults/c2_small/run) | tt_1v20_27 | 1 | 1.97 |
| comp_offset (faults/comp_input_default_size/run) | tt_1v20_27 | 20 | 15.44 |
| Total | | 76 | 280.17 |

Not counted (runs with no CPU record of their own):
- faults/c2_small
- faults/c2_small/run/spec/model/ff_1v32_m40/passives
- faults/c2_small/run/spec/model/ss_1v08_125/passives
- faults/c2_small/run/spec/model/ss_1v08_m40/passives
- faults/c2_small/run/spec/model/tt_1v20_27/passives
- faults/comb_delay_dropped
- faults/comb_delay_dropped/run/spec/decim_bench/tt_1v20_27
- faults/comp_input_default_size
- spec/agreement/ff_1v32_m40/passives
- spec/agreement/ss_1v08_125/passives
- spec/agreement/ss_1v08_m40/passives
- spec/agreement/tt_1v20_27/passives
- spec/decim_bench/tt_1v20_27
- spec/decim_reset/tt_1v20_27
- spec/model/ff_1v32_m40/passives
- spec/model/ss_1v08_125/passives
- spec/model/ss_1v08_m40/passives
- spec/model/tt_1v20_27/passives

The 41 modulator transients (density, density_shift, startup, power and the
agreement bench's density deck) take 228 min, 5.6 min each with every core
busy. The budget of 180 min for the whole run, and 30 min of wall time, is
not met. The power deck alone took 333 s of CPU at f909abc's circuit against
259 s at the circuit before the self-timed pulse, in two `signoff sim`
runs side by side on the same loaded machine, so each transient costs about
28 % more. The DONE gate and the arming latch add 22 transistors to the
modulator, and every transistor is evaluated at each of the roughly 480 time
points of a clock cycle (154,477 points in 320 cycles of the density deck at
tt_1v20_27). The successive approximation took comp_offset from about 60 to
30 min for its 40 samples, and the model bench from about 4 to 2 min a
corner, with its on-resistance from dac_ron. What is left would need fewer
transistors in the modulator benches or fewer transients in the
configuration, and the locked rows set the transients.

Attempts at the budget, each with what it gave:

1. comp_offset by successive approximation instead of ramps: 30 s of CPU a
   sample against 85 s on the extracted core (comparator notes), about
   30 min saved over the 40 samples of a CI run.
2. The model bench's on-resistance from dac_ron, an AC deck, instead of
   dac_clk's 1.2 µs transient (71 s of CPU at tt_1v20_27): the model bench
   fell from about 4 to 2 min of CPU a corner, over twelve fits in a CI run.
3. KLU in the power deck (`.options klu`, a scratch copy, `signoff sim
   signoff/binmod.toml power --corner tt_1v20_27` beside the same run
   without it): 311 s against 318 s of CPU with the same power to five
   digits, so it was not kept.

With these, CI stands at 286 to 292 min of CPU, so the budget stays on the
pending list.

### CI at the drawn macro

`.ci/run` in a fresh clone of bd8ea02 (empty HOME, the shared folder beside
it, eight cores, nothing else running) exited 0 in 41 min 43 s of wall time
and 15,519 s (258.7 min) of CPU, user and system of every child by GNU time.
Its serial steps (packages, the datasheet, netlists, layouts, extractions,
pytest and the rule script) took about 1.3 min. `make check` then ran the
modulator's configuration with every core and the five others one job at a
time beside it: binmod_macro, binmod_clkbuf, binmod_core, binmod_dac and
binmod_lf had ended after about 26 min, and binmod.toml's spec took 36.6 min
and its three faults 4.1 min more. The table below is `python3
scripts/cpu_table.py build/signoff/binmod` on that run's folder. The
macro's folder adds its power deck, 14.13 min, and the other configurations
about 10 min of DRC, LVS, extraction and short benches that the table does
not count. An earlier run the same way, of a3121a0 (the same circuits and
layouts), gave every row the same value in 42 min 21 s and 264.7 min.

| Bench | Corner | Runs | CPU (min) |
|---|---|---:|---:|
| comp_delay | ff_1v32_m40 | 1 | 0.38 |
| comp_delay | ff_1v32_m40_temp_125_vdd_1.08 | 1 | 0.37 |
| comp_delay | ss_1v08_125 | 1 | 0.39 |
| comp_delay | ss_1v08_m40 | 1 | 0.38 |
| comp_delay | tt_1v20_27 | 1 | 0.39 |
| comp_offset | tt_1v20_27 | 20 | 10.36 |
| decim_flow | tt_1v20_27 | 1 | 3.97 |
| density | ff_1v32_m40 | 1 | 26.48 |
| density | ss_1v08_125 | 1 | 24.74 |
| density | ss_1v08_m40 | 1 | 27.02 |
| density | tt_1v20_27 | 1 | 26.24 |
| density_shift | ff_1v32_m40_temp_-40 | 1 | 16.17 |
| density_shift | ff_1v32_m40_temp_125 | 1 | 14.60 |
| density_shift | ss_1v08_125_temp_-40 | 1 | 17.49 |
| density_shift | ss_1v08_125_temp_125 | 1 | 16.27 |
| density_shift | tt_1v20_27_temp_-40 | 1 | 16.88 |
| density_shift | tt_1v20_27_temp_125 | 1 | 15.69 |
| model | ff_1v32_m40 | 1 | 1.76 |
| model | ss_1v08_125 | 1 | 1.77 |
| model | ss_1v08_m40 | 1 | 1.82 |
| model | tt_1v20_27 | 1 | 1.81 |
| model (faults/c2_small/run) | ff_1v32_m40 | 1 | 1.78 |
| model (faults/c2_small/run) | ss_1v08_125 | 1 | 1.99 |
| model (faults/c2_small/run) | ss_1v08_m40 | 1 | 1.82 |
| model (faults/c2_small/run) | tt_1v20_27 | 1 | 2.02 |
| comp_delay (faults/comp_input_default_size/run) | ff_1v32_m40 | 1 | 0.44 |
| comp_delay (faults/comp_input_default_size/run) | ss_1v08_125 | 1 | 0.40 |
| comp_delay (faults/comp_input_default_size/run) | ss_1v08_m40 | 1 | 0.43 |
| comp_delay (faults/comp_input_default_size/run) | tt_1v20_27 | 1 | 0.44 |
| Total | | 51 | 234.30 |

Held to two cores the run would take about its serial steps plus the larger
of half its CPU (129.4 min) and its longest job (the density bench at
ss_1v08_m40, 27.0 min), about 131 min. That is past both the 100 min of the
budget and CI's 120 min, on this machine. A transient costs 7.3 to 8.7 min
here with every core busy, against 5.3 to 5.6 min before the filter, the DAC
and the clock buffer were drawn.

Attempts at the budget since the previous ones, each with what it gave:

4. Every modulator figure from one transient per input and corner: the
   density bench's three transients give the density error, the start-up
   error, the power and the model agreement, 12 transients where CI ran 29
   for those rows. The startup, power and agreement benches are gone.
5. The offset search with 11 coarse trials and a 0.4 mV guard, five fine
   trials a threshold instead of ten: the same offsets on the same 20 seeds
   at 9.4 against 13.8 min (comparator notes), 10.4 min in CI's run of bd8ea02.
6. The input-NMOS fault aimed at comparator_delay: its four comp_delay runs
   take 1.7 min, where its rerun of comp_offset took 15.4 min.
7. The drawn filter's couplings under 1 fF moved onto VSS (CPU of the drawn
   filter above): 63 s against 96 s for the first 20 µs of the power deck.

Without 7 every transient would cost about 2.4 times what it did before the
filter was drawn, and the run would have needed about 370 min of CPU. The
remaining factor of 1.6 comes from the 150 rppd strips (each an r3_cmc
instance) and the couplings of 1 fF and more. Fewer, longer strips would take
about 16 % off a transient, which does not close the gap on its own.

## Design failures met

- The first CI run with the extracted core stopped every density and
  density_shift deck at its 20 min time limit. One transient with the
  extracted core takes about 9 min of CPU (535 s for the power deck at
  tt_1v20_27, `signoff sim signoff/binmod.toml power`), against about 180 s
  on the schematic, because the extraction gives every finger of the core its
  own transistor (224 against 52), and 14 min while CI loads every core. A
  density deck runs three transients in a row. The limits are now 90 min for
  density, 60 for density_shift and 40 for startup and power. The
  architecture's CPU budget of 150 s for an extracted transient is not met.

- Modulator transients stopped now and then with "Timestep too small ...
  trouble with node vdd", always within 5 ns after the start of a clock
  edge, mostly while the comparator was deciding a tiny input. A failing run
  repeats exactly, and almost any change to the deck moves the failure to
  another edge or removes it. Full runs of the configuration lost five, two,
  three and three of the 29 modulator transients with these settings in turn:
  rshunt of 1 TΩ and a 5 ns step limit; then abstol raised from 1 pA to
  100 pA; then KLU in the modulator decks; then gmin of 10 pS. One failing
  deck ran through with trtol 1000, which all but removes the truncation-error
  test, so the step control was suspected. Short stress runs (hand runs) were
  then made: 40 µs of a density deck at
  ff_1v32_m40 and of the start-up deck at ss_1v08_m40, each with 8 or 16
  step limits from 4.5 to 12 ns. With trtol 7 (the default) 4 of 64 density
  runs and about 1 in 8 start-up runs stopped, with trtol 15 2 of 16 density
  runs, and with trtol 3 none of 48. The full run then
  completed all 29 transients. trtol 3, abstol 100 pA, rshunt and the 5 ns
  step limit stay, and KLU and gmin were taken out again. abstol lets through
  at most 1e-4 of the 1.67 µA that the DAC drives into x1. The cause inside
  the simulator was not found.
- The first power deck computed the supply power with a B-source and a 1 ns
  step. It stopped with "timestep too small" at 120 µs after 136 s. The
  power is now formed from the saved source currents after the run.
- A meas on a transient that had stopped early still printed a value over
  what was simulated. The power deck now checks that the run reached
  160.4 µs and exits with an error otherwise, and binmod_meas fails on an
  early end for the decks it reads.
- The first top-level netlist instantiated the DAC and clock buffer in the
  architecture's port order while xschem had netlisted them in pin-instance
  order, which left DACP and DACN floating. The cells' pins were reordered to
  the architecture's order (loop-filter notes).
