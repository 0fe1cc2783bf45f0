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

## Reduced filter

The drawn filter's extraction holds 150 rppd unit strips of 58.8 by 0.5 µm,
30 kΩ each. rin, rfb and r2 are chains of 20 strips a side, rsh a chain of
12, rz a single strip, and six strips are dummies. Every strip is an r3_cmc
instance with a thermal node, and the joints between strips carry most of
the extraction's couplings, so the modulator benches simulate
build/binmod_lf.reduced.spice, which scripts/reduce_filter.py writes from
build/binmod_lf.pex.spice. In each chain the first and the last strip stay
as drawn, and the strips between them become two rppd devices (nine strips
each for rin, rfb and r2, five for rsh) that meet at the chain's middle
joint. A merged device has its strips' whole length and the kit's rzspec,
lhead and cpx times its number of strips, so its resistance follows the
strips' at every corner and temperature. Every capacitor on a dropped joint
moves to the nearest kept joint of the same chain. The 144 strips of the
eight chains become 32 devices, and 24 of their 136 joints are kept.

Two things decide how far a chain can be merged. A chain of 20 strips has
about 80 fF on its joints and as much again in its strips' own substrate
capacitance, so its 600 kΩ and 0.2 pF make about 100 ns, a fifth of the
500 ns cycle, and the joints' capacitance must stay inside the chain. And a
long device puts half of its substrate capacitance (2.8 fF a strip, as the
model bench reads it) on each of its ends. r2 ends on OUTP and OUTN, the
comparator's inputs, which have about 53 fF of their own in the filter's
extraction, so a merged end strip adds tens of fF there and moves the
comparator's decisions. With the end strips kept, OUTP and OUTN see the same
strip as in the full extraction.

The model bench reads every joint as a load on the x1 or z node of its
chain. The kept joints are still joints, so the model reads the same values
from the reduced filter as from the full one. lf_noise, the model's fit and
binmod_lf's own sign-off keep the full extraction (Magic's netlist, as
binmod_lf.toml extracts it).

### Reduced against full

`signoff sim studies/binmod_cpu.toml filter_values --corner C --out
build/signoff/cpu.values_C` reads every device of both netlists with the
model bench's own fixture, extracted filter. "Full" is the folded
extraction, which the modulator benches simulated until now.

| Figure | tt_1v20_27 | ss_1v08_m40 |
|---|---|---|
| rin, rfb, r2 (each 20 strips a side) | 599,987.9 Ω, -0.00002 % | 653,582.3 Ω, -0.00002 % |
| rsh (12 strips a side) | 359,992.8 Ω, -0.00001 % | 392,149.4 Ω, -0.00001 % |
| rz (one strip, not merged) | 29,999.4 Ω, 0 | 32,679.1 Ω, 0 |
| c1, c2 | 60.177, 60.160 pF, 0 | 66.153, 66.137 pF, 0 |
| cp1 | 761.32 fF, -0.00000003 % | 761.34 fF, -0.00000003 % |
| cp2 | 234.90 fF, 0 | 234.90 fF, 0 |

Against Magic's own netlist, before fold_caps.py moved its couplings under
1 fF onto VSS, cp1 and cp2 read 0.00001 % and 0.0002 % lower and the rest
the same.

One density transient at +400 mV from the balanced start then ran on the
full and on the reduced filter at two corners, extracted leaves, one ngspice
thread each, on this eight-core machine with other simulations beside it.
The study's benches transient_full and transient_variant run
benches/density.sp with the filter swapped in, the variant from CPU_FILTER
(the netlists are kept in build/signoff/cpu.filters/, and
binmod_lf.s2e1.spice there is build/binmod_lf.reduced.spice). The densities are
multiples of one step of the window, 1/16,512 or 0.0061 % FS.

| Filter | Corner | d_p400 | Steps from full | Power (µW) | Against full | CPU (s) | Time points | Run (build/signoff/) |
|---|---|---|---:|---|---:|---:|---:|---|
| full | tt_1v20_27 | 0.699188 | | 12.123 | | 594 | 159,881 | cpu.full_tt_1v20_27 |
| reduced | tt_1v20_27 | 0.699188 | 0 | 12.126 | +0.02 % | 415 | 161,349 | cpu.s2e1_tt_1v20_27 |
| full | ss_1v08_m40 | 0.699128 | | 7.284 | | 614 | 164,649 | cpu.full_ss_1v08_m40 |
| reduced | ss_1v08_m40 | 0.699128 | 0 | 7.288 | +0.05 % | 431 | 166,274 | cpu.s2e1_ss_1v08_m40 |

The reduced filter gives every one of the 320 bits of the full one at both
corners. It took about 30 % less CPU per transient here, with 1 % more time
points.

### Attempts on the way

Every reduction below ran the same transient. Two controls on the full
filter (cpu.control_tt_1v20_27 with its capacitor lines in reverse order,
cpu.control_caps_tt_1v20_27 with every capacitor 0.01 % larger) gave all
320 bits of the full run, so the loop does not leave its trajectory on
numerical noise or on a change within the 0.01 % of the values check. A
reduction that moves bits is a different circuit.

| Filter | Corner | Steps from full | Power against full | CPU (s) | Run (build/signoff/) |
|---|---|---:|---:|---:|---|
| full, capacitor lines reversed | tt_1v20_27 | 0 | 0 | 574 | cpu.control_tt_1v20_27 |
| full, every capacitor 0.01 % larger | tt_1v20_27 | 0 | 0 | 530 | cpu.control_caps_tt_1v20_27 |
| one device a chain, joints' capacitance on x1 or z | tt_1v20_27 | +3 | +1.66 % | 434 | cpu.reduced_tt_1v20_27 |
| two devices a chain | tt_1v20_27 | -2 | -0.84 % | 430 | cpu.seg2_tt_1v20_27 |
| two devices a chain | ss_1v08_m40 | -3 | -0.48 % | 450 | cpu.seg2_ss_1v08_m40 |
| four devices a chain | tt_1v20_27 | -3 | -0.12 % | 487 | cpu.seg4_tt_1v20_27 |
| one device between the end strips | tt_1v20_27 | 0 | +0.48 % | 397 | cpu.s1e1_tt_1v20_27 |
| one device between the end strips | ss_1v08_m40 | -1 | +0.44 % | 416 | cpu.s1e1_ss_1v08_m40 |

1. One device a chain, with each joint's capacitance split between the
   chain's two ends by its place along the chain (the first version of the
   script): the model bench read cp1 19.8 % low and c1 0.008 % high at both
   corners, because it counts a joint's capacitance on x1 and the split put
   a fifth of it on INP, DACP, OUTP and VSS (a filter_values run since
   overwritten by the one above).
2. One device a chain, with the joints' capacitance on the chain's x1 or z
   end as capacitance to VSS: every value within 0.0001 %, but +3 steps and
   1.7 % more power at tt_1v20_27 (cpu.reduced_tt_1v20_27). We put it down
   to each device's substrate capacitance on OUTP and OUTN, since keeping
   the end strips cured it.
3. Two and four devices a chain, the capacitance at the nearest joint: 2
   to 3 steps off (cpu.seg2_* and cpu.seg4_tt_1v20_27). The bits leave the
   full run's after 18 and 133 cycles.
4. One device between the end strips: 0 and 1 step, 0.5 % more power
   (cpu.s1e1_*), but with 36 and 56 of the 320 bits moved by a cycle, which
   cancel in the window. Two devices between the end strips (cpu.s2e1_*)
   moved none and were kept.


## Integration method

ngspice takes the last `.options method=` that it reads, and signoff's
header comes before a deck's own lines (run.sp in each run folder), so a
line `.options method=trap` in benches/density.sp sets trap for the
modulator transients alone while every other deck keeps the header's gear.
ngspice prints the method in use only when asked, so the study's decks run
its `option` command after the transient, and each of their run.log files
reads `Integration Method = TRAPEZOIDAL` with signoff's header in front.
The CI decks carry only the one line and no report. In their runs
(run.sp of each density folder below) the header's `.option ... method=gear`
comes first and the deck's `.options method=trap` after it, and the time
points fall by 22 % against gear's.

### Stall stress

The stress that chose trtol 3 (Design failures met) ran again with trap on
the reduced filter: `signoff sim studies/binmod_cpu.toml trap_stress
--corner C --out build/signoff/cpu.stress_C`, twelve runs of 40 µs a corner
from a balanced start (inputs of -0.4, 0.003, 0.4 and 0.8 V, step limits
of 4.5, 5 and 6 ns), with the header's options otherwise. A run that stops
early, or with "timestep too small", counts as a stop.

| Corner | Runs | Stops | CPU (s) | CPU a run (s) | Time points a run | Filter | Run (build/signoff/) |
|---|---:|---:|---:|---|---|---|---|
| tt_1v20_27 | 12 | 0 | 978 | 67 to 94 | 27,904 to 32,460 | two devices a chain | cpu.stress_tt_1v20_27 |
| ss_1v08_m40 | 12 | 0 | 1,018 | 73 to 118 | 28,730 to 34,596 | two devices a chain | cpu.stress_ss_1v08_m40 |
| ss_1v08_125 | 12 | 0 | 912 | 67 to 96 | 26,465 to 31,665 | reduced | cpu.stress_ss_1v08_125 |
| ff_1v32_m40 | 12 | 0 | 988 | 72 to 103 | 28,715 to 34,677 | reduced | cpu.stress_ff_1v32_m40 |

None of the 48 runs stopped, and every run.log reads `Integration Method =
TRAPEZOIDAL`. The runs at tt_1v20_27 and ss_1v08_m40 were made on the
second attempt at the filter (two devices a chain, Attempts on the way)
before the end strips were kept. The stress ran again at tt_1v20_27 on the
reduced filter (cpu.stress2_tt_1v20_27): 12 runs, no stop, 77 to 97 s a
run, 1,033 s in all.

At +400 mV and a 5 ns step the 80 bits of the stress run equal the first
80 of the gear transient on the same filter (cpu.seg2_tt_1v20_27 and
cpu.seg2_ss_1v08_m40).

### Densities with trap and with gear

`signoff sim signoff/binmod.toml density --corner C --out
build/signoff/cpu.gear_density_C`, then the same with the trap line in
benches/density.sp (cpu.trap_density_C), reduced filter, extracted leaves.
Steps are trap's density less gear's in steps of the window.

| Corner | Input | d gear | d trap | Steps | CPU gear (s) | CPU trap (s) | Time points gear | Time points trap |
|---|---|---|---|---:|---:|---:|---:|---:|
| tt_1v20_27 | -400 mV | 0.300266 | 0.300266 | 0 | 394 | 337 | 161,092 | 125,713 |
| tt_1v20_27 | 0 V | 0.499213 | 0.499213 | 0 | 436 | 341 | 169,744 | 131,660 |
| tt_1v20_27 | +400 mV | 0.699188 | 0.699188 | 0 | 422 | 373 | 161,349 | 125,810 |
| ss_1v08_m40 | -400 mV | 0.299964 | 0.299964 | 0 | 425 | 359 | 166,195 | 129,706 |
| ss_1v08_m40 | 0 V | 0.499152 | 0.499031 | -2 | 473 | 380 | 174,698 | 136,045 |
| ss_1v08_m40 | +400 mV | 0.699128 | 0.699128 | 0 | 462 | 394 | 166,274 | 129,679 |
| ff_1v32_m40 | -400 mV | 0.300327 | 0.300327 | 0 | 447 | 343 | 164,961 | 128,705 |
| ff_1v32_m40 | 0 V | 0.499637 | 0.499637 | 0 | 479 | 395 | 173,402 | 134,428 |
| ff_1v32_m40 | +400 mV | 0.699067 | 0.699067 | 0 | 437 | 364 | 165,150 | 128,461 |

| Row | Limit | tt_1v20_27 gear, trap | ss_1v08_m40 gear, trap | ff_1v32_m40 gear, trap |
|---|---|---|---|---|
| error_pct (% FS) | ≤ 2 | 0.081, 0.081 | 0.087, 0.097 | 0.093, 0.093 |
| error_0_pct (% FS) | ≤ 2 | 0.079, 0.079 | 0.085, 0.097 | 0.036, 0.036 |
| power_uw (µW) | ≤ 80 at typical | 12.713, 12.741 | 7.709, 7.723 | 15.597, 15.634 |
| agreement_pct (% FS) | ≤ 1 | 0.079, 0.079 | 0.030, 0.042 | 0.061, 0.061 |

Every row is still met, and the power moves by 0.2 % or less. But the 0 V
run at ss_1v08_m40, which starts at power-on, moved by two steps, past the
one step allowed, so trap fails the density test and benches/density.sp
keeps the header's gear. Trap kept all 320 bits in three of the nine runs
(+400 mV at every corner), and in the other six its bits left gear's after
5 to 238 cycles, with 12 to 118 bits moved by a cycle. Five of those six
still landed on gear's density. With trap a transient took 12 to 23 % less
CPU here and 22 % fewer time points.

Not run for lack of time: the density bench at ss_1v08_125 with either
method, and density_shift (12 transients) with either method, so
benches/density_shift.sp has no trap line either. The ss_1v08_m40 stress
was not repeated on the final reduced filter.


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
8. The reduced filter (Reduced filter above): about 30 % off each
   modulator transient, with the same bits as the full extraction in the
   transient at +400 mV at tt_1v20_27 and ss_1v08_m40.
9. trap in the density deck (Integration method above): about a fifth off
   each transient and no stop in 48 stress runs, but one density of the
   nine compared moved by two steps, so the deck keeps gear.

10. The input matrix's decks (input matrix notes, CPU): inmux_switch from
    nine matrices over 1.1 µs to eight over 620 ns with its supply ramp as a
    DC sweep, and inmux_crosstalk from the decoder's logic levels, 38 to
    16 min of CPU for the configuration, with the same figures.
11. The chopped pair's two phases side by side in chop_residual, one
    ngspice thread each: a sample's job takes about half its wall time, and
    its CPU is unchanged.

### CI with the input matrix

`.ci/run` in a fresh clone of cdcea68 (empty HOME, the shared folder beside
it, eight cores, nothing else running) exited 0 in 59 min 39 s of wall time
and 23,001 s (383.3 min) of CPU, user and system of every child by GNU time.
Its serial steps took about 2.2 min. The macro's configuration ran first
beside the modulator's and took 26 min of wall time for its one power
transient, and the six leaf and macro configurations one job at a time took
the rest of the hour. The table is `python3 scripts/cpu_table.py` on each
configuration's folder.

| Configuration | Bench | Runs | CPU (min) |
|---|---|---:|---:|
| binmod | density | 4 | 110.42 |
| binmod | density_shift | 6 | 102.35 |
| binmod | chop_residual | 2 | 72.24 |
| binmod | comp_offset | 20 | 12.43 |
| binmod | model | 4 | 9.61 |
| binmod | model (faults/c2_small) | 4 | 9.99 |
| binmod | decim_flow | 1 | 6.15 |
| binmod | comp_delay | 5 | 2.92 |
| binmod | comp_delay (faults/comp_input_default_size) | 4 | 2.07 |
| binmod_macro | power | 1 | 22.27 |
| binmod_inmux | inmux_crosstalk, inmux_leak, inmux_ron, inmux_switch | 17 | 16.37 |
| binmod_core | comp_delay | 4 | 6.13 |
| binmod_clkbuf | clkbuf_pulse | 4 | 1.59 |
| binmod_lf, binmod_dac | lf_noise, dac_ron | 8 | 0.06 |
| Total | | | 374.6 |

A density transient took 7.8 to 9.7 min of CPU here (466 to 584 s), a
density_shift transient 7.7 to 9.3 min, and a chopped transient with the
matrix 16.9 to 17.4 min. In CI's run of bd8ea02 a density transient on the
full filter took 7.3 to 8.7 min. The reduced filter took 30 % off the same
transient when both ran side by side on one machine (Reduced filter above),
but this run had up to eleven ngspice processes on eight cores, two more
than bd8ea02's, and CPU seconds per transient move by about 1.6 times with
the machine and its load, so the saving does not show against the earlier
run. Held to two cores the run would take about 194 min (2.2 min plus half
its CPU, which is larger than its longest job, the density bench at
ss_1v08_m40, 28.6 min). The chopped pair alone takes 72 min, because
signoff takes no row on a single mismatch sample and each sample is two
transients with the matrix, whose 102 devices nearly double a transient's
cost. The budget stays on the pending list.

### Runs with the reduced filter and trap

The runs behind the reduced filter and trap (the two sections above), on
this eight-core machine with up to seven other ngspice runs beside them.
The CPU is `python3 scripts/cpu_table.py build/signoff/cpu.NAME` for each
folder, and one transient is one 320-cycle run of benches/density.sp as
its own ngspice_cpu.txt gives it (the mean of the three in a density
bench). CPU seconds differ by about 1.6 times between machines, and with
the load beside a run, so only figures from one machine and one load
compare.

| Bench | Corner | Filter, method | CPU (min) | One transient (min) | Run (build/signoff/) |
|---|---|---|---:|---:|---|
| transient_full | tt_1v20_27 | full, gear | 9.90 | 9.90 | cpu.full_tt_1v20_27 |
| transient_full | ss_1v08_m40 | full, gear | 10.23 | 10.23 | cpu.full_ss_1v08_m40 |
| transient_variant | tt_1v20_27 | full reordered, gear | 9.57 | 9.57 | cpu.control_tt_1v20_27 |
| transient_variant | tt_1v20_27 | full, capacitors +0.01 %, gear | 8.83 | 8.83 | cpu.control_caps_tt_1v20_27 |
| transient_reduced | tt_1v20_27 | one device a chain, gear | 7.23 | 7.23 | cpu.reduced_tt_1v20_27 |
| transient_variant | tt_1v20_27 | two devices a chain, gear | 7.16 | 7.16 | cpu.seg2_tt_1v20_27 |
| transient_variant | ss_1v08_m40 | two devices a chain, gear | 7.51 | 7.51 | cpu.seg2_ss_1v08_m40 |
| transient_variant | tt_1v20_27 | four devices a chain, gear | 8.12 | 8.12 | cpu.seg4_tt_1v20_27 |
| transient_variant | tt_1v20_27 | one device between end strips, gear | 6.61 | 6.61 | cpu.s1e1_tt_1v20_27 |
| transient_variant | ss_1v08_m40 | one device between end strips, gear | 6.94 | 6.94 | cpu.s1e1_ss_1v08_m40 |
| transient_variant | tt_1v20_27 | reduced, gear | 6.92 | 6.92 | cpu.s2e1_tt_1v20_27 |
| transient_variant | ss_1v08_m40 | reduced, gear | 7.19 | 7.19 | cpu.s2e1_ss_1v08_m40 |
| trap_stress | tt_1v20_27 | two devices a chain, trap | 16.31 | 1.36 a 40 µs run | cpu.stress_tt_1v20_27 |
| trap_stress | ss_1v08_m40 | two devices a chain, trap | 16.96 | 1.41 a 40 µs run | cpu.stress_ss_1v08_m40 |
| trap_stress | ss_1v08_125 | reduced, trap | 15.20 | 1.27 a 40 µs run | cpu.stress_ss_1v08_125 |
| trap_stress | ff_1v32_m40 | reduced, trap | 16.47 | 1.37 a 40 µs run | cpu.stress_ff_1v32_m40 |
| trap_stress | tt_1v20_27 | reduced, trap | 17.21 | 1.43 a 40 µs run | cpu.stress2_tt_1v20_27 |
| density | tt_1v20_27 | reduced, gear | 22.28 | 6.95 | cpu.gear_density_tt_1v20_27 |
| density | ss_1v08_m40 | reduced, gear | 24.11 | 7.55 | cpu.gear_density_ss_1v08_m40 |
| density | ff_1v32_m40 | reduced, gear | 24.14 | 7.57 | cpu.gear_density_ff_1v32_m40 |
| density | tt_1v20_27 | reduced, trap | 19.05 | 5.84 | cpu.trap_density_tt_1v20_27 |
| density | ss_1v08_m40 | reduced, trap | 20.43 | 6.29 | cpu.trap_density_ss_1v08_m40 |
| density | ff_1v32_m40 | reduced, trap | 19.69 | 6.13 | cpu.trap_density_ff_1v32_m40 |
| Total | | | 308.06 | | |

The filter_values runs read passive fixtures only and are not counted.
On this machine and load a transient took 6.6 to 8.0 min of CPU with the
reduced filter and gear, against 8.8 to 10.2 min with the full one, and
5.6 to 6.6 min with the reduced filter and trap. A density bench (three
transients and the fits) took 22.3 to 24.1 min with gear and 19.1 to 20.4
min with trap. The 30 % that the reduced filter takes off a transient is
about what the architecture's CPU table already counts on, so that table
still stands about 4 min over its 100 min on two cores. Trap would have
closed the gap but fails the density test, so a third lever is still
needed. Fewer, longer unit strips in the drawn filter were not tried here.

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
