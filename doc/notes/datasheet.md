# Datasheet, recorded runs and the offset share study

The datasheet (doc/datasheet.md) is built by `make datasheet` from the files in
doc/records/ alone, so it needs no simulation and builds in a fresh clone in
about a second. The records come from finished signoff runs through `make
record RUN=<signoff run folder> EXTRA_RUNS="<signoff sim folders>"`, which
copies the run's spec/table.md and spec/values.csv unchanged, collects every
`name = value` line of every bench run's run.log, post.log and command.log into
figures.csv with its bench, corner, view and run, copies the model's sndr.csv,
dc_sweep.csv and, where the bench wrote them, peak_spectrum.csv and summary.txt
at each corner, lists the configuration's rows in rows.csv, and names the runs
in run.txt with the project's commit at record time and each run's verdict.
A signoff run folder without report.json, table.md or values.csv, or a model
folder without sndr.csv or dc_sweep.csv, stops the record with an error.

The view of a figure is taken from the run's own cells.spice. A run whose cells
hold Magic's extraction of binmod_core is "extracted core" (the core extracted,
capacitance only, with the schematics of the other blocks), any other
transistor run is "schematic", and the model bench's figures are "model".
Note that signoff's values.csv says "schematic" in its netlist column for every
row of a configuration of kind models, even where the core was extracted.

CI rebuilds the datasheet and fails when doc/datasheet.md differs from the
committed one. The PNGs are not compared, because their bytes follow the
installed matplotlib. They are written with fixed sizes and no software tag,
and two builds on this machine gave identical files.

## Records in the repository

doc/records/ holds one run, the whole `signoff run signoff/binmod.toml` of a
`.ci/run` in a fresh clone, which run.txt names with its commit. That run has
every figure the datasheet shows on the extracted core, the model and the
decimator, and its power deck prints power_vdd_uw and power_vref_uw over the
same window as power_uw. The offset share study's files are its own
(below). While the model and decimator were being built, the first records
also held separate `signoff sim` runs of the model, the agreement and the
power split, and printed the spectrum and the decimator rows as not recorded.

## Offset share study

`make offset-share` (studies/offset_share.py) runs comp_offset on the
schematic at tt_1v20_27 with the kit's mismatch models, switching mismatch on
in one device group of binmod_core at a time. It first has `signoff sim
signoff/binmod.toml comp_offset --corner tt_1v20_27 --schematic --samples 2`
write its own mismatch deck (mos_tt_mismatch sections and `.option seed=N`),
then runs copies of that deck with the seed changed and `mm_ok=0` added to
every MOS instance outside the group. Every one of the 91 MOS instances of the
deck (binmod_comp with its DONE gate, binmod_dff and binmod_clkbuf) must fall
in exactly one group. Two checks guard the method. Seeds 1 and 2 with every
device on must give signoff's own values exactly, and with `mm_ok=0` on every
device the offset must not change with the seed. Both held in the run below.

One run of the study (`make offset-share` at commit e0da915, schematic, seeds
1 to 10 a group, 1 to 20 with every device, comp_offset by successive
approximation) gave these figures:

| Group | Devices | Sigma (mV) | Share of the variance (%) |
|---|---|---|---|
| input PMOS | M1, M7 | 0.025 | 0.2 |
| cross-coupled PMOS | M2, M8 | 0.338 | 33.3 |
| precharge PMOS | M3, M9 | 0.150 | 6.6 |
| input NMOS | M4, M10 | 0.313 | 28.5 |
| cross-coupled NMOS | M5, M11 | 0.210 | 12.9 |
| evaluate NMOS | M6, M12 | 0.220 | 14.1 |
| buffers | M13 to M20 | 0.068 | 1.4 |
| NAND latch | M21 to M28 | 0.000 | 0.0 |
| DONE gate | M29 to M40 | 0.000 | 0.0 |
| clock buffer and flip-flop | binmod_clkbuf, binmod_dff | 0.000 | 0.0 |
| root sum of squares | | 0.576 | 97.0 |
| every device, 20 seeds | | 0.585 | 100 |

The cross-coupled PMOS and the input NMOS carry most of the variance. The
search resolves 37 µV, so the input PMOS and the buffers now read as the
small shares they are, where the earlier ramps, with their 0.25 mV grid, had
given them 4 % and 12 %. The groups add up to 97 % of the whole, within the
uncertainty of ten seeds. The latch, the DONE gate, the clock buffer and the
flip-flop act only after the pair has decided, so they add no offset.

The study took 124 ngspice runs, three at a time, for 4706 s of CPU and
34 min of wall time, with other runs sharing the machine. `make record`
takes 0.2 s and `make datasheet` about 1 s.

## Failures met

- The first study runs stopped with "Unable to find definition of model
  sg13g2_lv_pmos_psp". Each run folder had a .spiceinit holding only
  `set num_threads=1`, and ngspice reads that file in place of the one that
  signoff writes, which loads the kit's OSDI models. The study now copies
  signoff's own .spiceinit into every run folder.
- `signoff sim --samples 1` is refused (it takes 0, or 2 or more), so the
  study has signoff write two samples and checks both.
