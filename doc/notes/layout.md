# Comparator core layout

binmod_core is drawn by one Magic script, layout/binmod_core.tcl, which
`make layout` runs in batch with the kit's magicrc. It reads every device's w,
l and ng from build/binmod_core.spice, asks the kit's Magic generator for each
device cell, places the cells and draws straight wires between them. The
schematic is therefore the only place where a size is entered, and a size
change needs no edit of the script. The script ends by counting Magic's DRC
errors on the cell; `make layout` fails unless that count is zero. The GDS goes
to build/binmod_core.gds, and doc/binmod_core_layout.png is a picture of it
(doc/layout_png.py draws it).

![binmod_core](../binmod_core_layout.png)

## Floorplan

The core is two rows of devices with a routing channel between their gate
contacts. Every gate faces the channel and every source on a rail faces the
tap beside its row.

| Region, top to bottom | Contents |
|---|---|
| n-well tap, VDD on Metal1 | along the PMOS; substrate taps with VSS on Metal1 at both ends |
| Upper row | comparator, DONE gate and flip-flop PMOS in one n-well; latch and first-buffer NMOS at the two ends, outside the well |
| Over the upper row | Metal3 tracks for CKE, CKL, DONE, Q, QB, the DONE gate's inner nets and the flip-flop's inner nets |
| Channel | Metal3 tracks for the comparator's own nets, 14 tracks |
| Lower row | input NMOS pair, cross-coupled and evaluate NMOS, DONE gate NMOS, flip-flop NMOS |
| Substrate tap, VSS on Metal1 | along the lower row |

The comparator is mirrored about x = 0, with both input pairs in the middle
of their rows. The flip-flop's master stands at the left end and its slave at
the right end, so the cell stays symmetric in outline. The input NMOS pair
(2 × 144 µm at 1 µm) sets the lower row's length, so the latch and
first-buffer NMOS moved to the ends of the upper row, which balances the two
rows at 134 and 138 µm.

The DONE gate (M29 to M40) stands between the latch and the flip-flop in both
rows, each PMOS stack and each NMOS half on the side of the nets it reads
most. The set stack (gates outn_b, setn and LN) sits on the N side and the
reset stack (outp_b, resetn and LP) on the P side, so only setn and resetn,
which the strong second buffers drive, cross the cell. The first buffers'
outputs stay short and share one track, as before.

Upper-row pins reach their track on Metal2 and lower-row pins on Metal4, so
the two rows never share a vertical layer and any pin can reach any track.
A gate leaves its end contact toward the channel and turns to a via beside
the device; under fingers at least 0.85 µm apart and 1 µm wide (the input
pairs and M5/M11) the via sits under the middle finger instead. The upper
row uses no Metal3, so the nets that the comparator's matching does not
depend on run over it.

The cell measures 140.9 × 21.8 µm, 3065 µm² by the script's own count,
within the core's area budget of 4500 µm².

## Matching

| Item | How |
|---|---|
| Input NMOS M4/M10 and input PMOS M1/M7 | common centroid ABBA, each device as two halves of ng/2 fingers, a shorted dummy finger of the same size at each end |
| OAI halves and buffers | mirror images about x = 0, left half unflipped, right half flipped |
| Channel order | OAIP and OAIN in the middle, then INP/INN, sp/sn, mp/mn, a quiet track, and LP/LN outermost, each twin at the same distance from the middle |
| Track length | both tracks of a pair span the same stretch, symmetric about the axis |
| Stub length | a net whose twin lies further from its row runs its stubs on to the twin's track, so both have the same length on each layer |

The quiet track between the latch outputs and the OAI nets carries the
latch's inner nodes, which lie only at the ends of the cell. A pair of nets
whose spans lie apart (setn and resetn, for example) shares one track.

The cross-coupled wires, as drawn (the script's summary in build/layout.binmod_core.log):

| Net | Metal2 (µm) | Metal3 (µm) | Metal4 (µm) |
|---|---|---|---|
| OAIP | 70.73 | 112.20 | 38.57 |
| OAIN | 70.73 | 112.20 | 38.57 |

Note that ABBA places the halves of one device of each pair at the outer
positions and those of the other at the inner ones, so without the symmetric
spans INP's track was three times as long as INN's.

## Taps

The n-well tap runs along the whole top of the well. The substrate tap runs
under the whole lower row, whose diffusion is at most 6 µm from it, and the
NMOS at the upper row's ends have substrate taps of their own beside the n-well
tap. Metal2 straps at the cell's two edges join those end taps to the lower VSS
rail. Taps are 1 µm tall, which the n-well tap needs for NBL.a. The project's
rule script (`make rules`) reports LU.b met, with 30 N+ areas outside the
n-well and 3 substrate ties, and Magic's own deck checks LU.b as well.

## Ports

Every port is a label on metal in the top cell: VDD on the n-well tap's
Metal1, VSS on the lower substrate tap's Metal1, and every other port on its
Metal3 track.

| Port | Layer | Where |
|---|---|---|
| INP, INN, OAIP, OAIN, LP, LN | Metal3 | channel |
| CKE, CKL, DONE, Q, QB | Metal3 | over the upper row |
| VDD | Metal1 | n-well tap |
| VSS | Metal1 | lower substrate tap |

## Results

CI's run of f909abc (`.ci/run` in a fresh clone) ended SIGNOFF PASS on
signoff/binmod_core.toml: KLayout's deck for the kit finds no error, Magic
extracts the flattened layout and netgen matches it to build/binmod_core.spice,
and the delay row is met at every corner on the extracted core. `make layout`
counts 0 Magic DRC errors, and `make rules` passes every measured rule.

| Figure | Value | Run | View |
|---|---|---|---|
| binmod_core.area_um2 | 3070.4 µm² | signoff run, CI | layout |
| binmod_core.wiring_fF, capacitance only | 952.1 fF | signoff run, CI | extracted |
| Magic DRC errors | 0 | make layout | layout |

Comparator delay at ±5 mV, worst polarity (ns), limit 5:

| Corner | Extracted core | Schematic |
|---|---|---|
| tt_1v20_27 | 2.287 | 1.765 |
| ss_1v08_125 | 2.978 | 2.202 |
| ss_1v08_m40 | 3.814 | 2.947 |
| ff_1v32_m40 | 1.629 | 1.296 |

The extracted figures come from the comp_delay runs of `signoff run
signoff/binmod.toml` in CI's run of f909abc, and the schematic ones from
`signoff sim signoff/binmod.toml comp_delay --corner C --schematic`
(comparator notes). The wiring adds 0.33 to 0.87 ns, and the delay stays
under the 2.5 ns and 4 ns that the architecture targets at tt_1v20_27 and
ss_1v08_m40. The DONE gate's wiring and the longer core add about 0.2 to
0.3 ns against the core before it (2.09 and 3.52 ns there). The 20-seed
offset sigma of the extracted core at tt_1v20_27 is 1.01 mV in the same run
(comparator_offset).

## Planted faults

| Fault | Patch | Built by | Caught by | Result |
|---|---|---|---|---|
| Input NMOS M4 and M10 at the symbol's default size (w 0.15 µm, l 0.13 µm, ng 1) | tests/faults/comp_input_default_size.patch | make netlist layout | comparator_offset, extracted core | see below |
| Lower substrate tap 30 µm further down | tests/faults/substrate_tie_far.patch | make build/binmod_core.gds | make rules | LU.b: FAIL, 8 violations, the farthest N+ 35.4 µm from a tie |
| c2's units at 1/32 of their side in binmod_lf | tests/faults/c2_small.patch | make netlist layout pex | sndr_peak, model bench on the extracted filter | 53.8 to 59.6 dB at the four corners (loop-filter notes, Layout) |

The default-size input NMOS cannot be halved, so the script draws that pair
whole, as AB between its dummies; the faulted layout is DRC clean and
2647 µm². Its offset was simulated on the extracted core in a scratch copy
with the patch applied (`signoff sim signoff/binmod.toml comp_offset --corner
tt_1v20_27 --samples 20`, bench as of commit 1c0b8fe). 12 of the 20 samples
found a threshold, between −88 and +122 mV (sigma 66.9 mV over those 12), and
the other 8 found none within the bench's ±150 mV ramp, so the run ends with
the row not measured. Either way it is far above the specification's 8 mV. A later
`signoff run signoff/binmod.toml --only faults` at commit a783820 simulated
the same faulted core with the current bench: 13 of 20 samples found a
threshold (sigma 76.6 mV over those, −94 to +146 mV). That run was stopped
while it simulated the clean copy, so its verdict on the fault is not known.
With the offset bench's coarse ramp widened to ±300 mV (comparator notes),
five faulted samples in a scratch copy read -269, +91, -65, -183 and -58 mV.
CI's run of the fault entry (.ci/run in a fresh clone, faults check of
signoff/binmod.toml) caught it with a sigma of 137.8 mV over 20 samples on
the extracted core.

The tie fault was run by `signoff run signoff/binmod_core.toml --only faults`
(PASS, the fault was caught).

## Design failures met

1. The generator's bottom gate contacts on a narrow PMOS (w 0.15 to 0.3 µm,
   where the source and drain contacts are dog-boned) came closer than 0.18 µm
   to the contact columns (M1.b). Every device cell is now generated with its
   gate contacts on top and placed upside down where its gate must face down,
   and fingers under 0.3 µm get gate_to_polycont 0.3.
2. With conn_gates set on a single finger, the generator drew the gate's
   Metal1 across the whole device, again too close to the dog-boned columns.
   It is set only for two fingers or more.
3. A gate bar level with the gate contacts passed under the contact columns of
   narrow devices (M1.b), and where it met the generator's Metal1 strip it left
   notches (M1.a). The bar now leaves the end contact toward the channel and
   covers the strip's end.
4. At the comparator's first scaled sizes (18 times the first cut), the first
   floorplan, with the latch and buffer NMOS in the lower row and every net in
   the channel, came to 157.0 × 23.2 µm, 3649 µm² (make layout). Moving those
   NMOS to the upper row's ends, putting the gate vias of the wide devices under
   their middle finger and narrowing the track pitch and margins gave
   2929 µm²; the routing of item 5 then brought it to 2793 µm².
5. The first layout that passed DRC and LVS on the scaled sizes failed
   comparator_delay on its extraction at tt_1v20_27 (`signoff sim
   signoff/binmod_core.toml comp_delay --corner tt_1v20_27`): the +5 mV
   decision after a −50 mV one came out wrong, and after a first change of
   track order the −5 mV decision after +50 mV did. The extraction
   (`signoff extract`) showed why. The tracks had been packed by the
   left-edge rule alone, so CKE ran beside sp (23 fF against 1.7 fF to sn),
   a flip-flop net beside INP (14 fF), and LP beside OAIN (24 fF), and ABBA
   made INP's track three times as long as INN's. The channel now holds only
   the comparator's nets in the mirrored order above, with symmetric spans and
   matched stubs, and the clocks and flip-flop nets run over the upper row.
   The nominal offset of the extracted core is then 0.12 mV with 0.08 mV of
   hysteresis (`signoff sim signoff/binmod.toml comp_offset --corner
   tt_1v20_27 --samples 0`, no mismatch), and comparator_delay is met at every
   corner (below).
6. Magic's DRC deck checks LU.b itself, so with the tie fault `make layout`
   stops on 56 errors and the rule script would never see a GDS. The GDS
   target only draws, and the `layout` target adds the DRC count; the tie
   fault builds the GDS alone and lets `make rules` judge it.
7. The first drawing of the DONE gate put both PMOS stacks and both NMOS
   halves beside the latch of the side whose set input they read, so the
   first buffers' outputs (outp_b, outn_b), which the weak long PMOS of the
   first buffer pulls up, each needed a track across the whole cell. The
   extracted core then gave 4.49 ns of delay at ss_1v08_m40 (`signoff sim
   signoff/binmod.toml comp_delay --corner ss_1v08_m40`), against 2.95 ns on
   the schematic. Each stack now stands on the side of the nets it reads
   most, so only setn and resetn cross the cell, and the delay there is
   3.81 ns.
8. The flip-flop's master and slave sit at the two ends of the core, so its
   clock phases (ckn, ckp) and the master's output (m2) each carry 55 to
   80 fF of wire. With the first cut's minimum devices, a one reached DACP
   4.34 ns after the clock fall and a zero 3.91 ns, against 1.07 and 1.08 ns
   on the schematic (loop_timing at ss_1v08_m40 in the model bench), and the
   model lost about a decibel of peak SNDR to that difference (model notes).
   The clock inverters, the master's output inverter and the slave's
   transmission gate are now four times the first cut, and loop_timing on
   the extracted core at ss_1v08_m40 gives 2.06 and 1.88 ns (`signoff sim
   signoff/binmod.toml loop_timing --corner ss_1v08_m40`).

## Merged fingers for simulation

Magic extracts every finger of the core as its own transistor, 224 in all
against 52 devices in the schematic, and a 320-cycle modulator transient with
that netlist took 10 min 28 s of CPU at tt_1v20_27 (the power deck). Every
modulator bench now simulates build/binmod_core.pex.spice instead, which
`make pex` writes from Magic's extraction (`signoff extract`) with
scripts/merge_fingers.py: the fingers of a device, which share gate, bulk,
width, length and the same two nets, become one instance with m equal to their
count and the junction areas and perimeters averaged net by net. Every
extracted capacitor is kept, and the four shorted dummies stay as drawn.
binmod.toml names the file as the core's `extracted` netlist, while
binmod_core.toml still signs off on Magic's own.

The first merge gave each device ng fingers and the summed areas. PSP then
takes the gate-edge junction length from the finger count itself, and a test
deck with 24 separate NMOS fingers against one ng = 24 device showed 72.5 fF
against 51.7 fF of drain capacitance at the same drain current. With it the
delay at ss_1v08_m40 read 3.361 ns against 3.516 ns, and power at typical
19.6 µW against 21.2 µW. With m the test deck gives the same current and
capacitance to ten digits.

| Run (extracted core, `signoff sim`) | Magic's netlist | Merged, m | CPU |
|---|---|---|---|
| power, tt_1v20_27 (µW) | 21.179 | 21.192 | 10 min 28 s against 3 min 37 s |
| comp_delay, ss_1v08_m40 (ns) | 3.516 | 3.517 | |
| comp_delay, ss_1v08_m40 at 125 C (ns) | 2.675 | 2.675 | |
| comp_delay, tt_1v20_27 (ns) | 2.09 (CI run of 448d9ad) | 2.094 | |

The planted input-NMOS fault rebuilds the netlist, the layout and this file,
so its extracted core carries the faulted device.

The kit's mismatch model scales each instance's threshold spread with
1/sqrt(m w l), so a merged device has the spread of its fingers together but
draws it once. The 20 seeds of comparator_offset then give other samples:
0.82 mV of sigma in the CI run of b3be5ce against 0.76 mV with Magic's netlist
in the CI run of 448d9ad, well within the spread of a 20-sample estimate.

## DAC and clock buffer

binmod_dac and binmod_clkbuf are drawn by layout/binmod_dac.tcl and
layout/binmod_clkbuf.tcl. Each is a small leaf of two rows: the PMOS along
the top under the n-well tap, the NMOS along the bottom over the substrate
tap, and a channel of Metal3 tracks between their gate contacts. Each script
lists its own rows in order with the mirrored devices, gives every net its
track, and places the taps, the well and the edge pads of its ports. The
per-device steps they share are in layout/common.tcl: place_device reads the
device's w, l and ng from build/CELL.spice and sets it right of the last one,
wire_device takes its source, drain and gate to the rail or to their
tracks, draw_track and edge_pad draw one track and one pad, and label_ports
labels the pads. As in the core, upper-row pins reach their track on Metal2
and lower-row pins on Metal4, and every device cell comes from the kit's
generator. The schematics carried no estimated wire loads, so nothing was
dropped from them.

| Leaf | Size (µm) | Area (µm²) | Tracks |
|---|---|---|---|
| binmod_dac | 10.71 × 11.68 | 126.1 | 4 |
| binmod_clkbuf | 29.39 × 21.76 | 641.7 | 10 |

### DAC

The P side (M1 to M4) stands left of the middle and the N side (M5 to M8) is
its mirror image, with the drivers at the outside and the pre-drivers next to
the axis. Every PMOS, the pre-drivers included, sits in one n-well whose tap
is the VREF rail. DACP and DACN share the lowest track and predp and predn
the third, so each output and each pre-driver net has the same wire as its
twin. Q and QB enter from the west on the second and fourth tracks, with one
track between them for the spacing of their pads, and run to the inner
pre-driver gates of their side.

### Clock buffer

The devices follow the signal from west to east: the input stage, the delay
line, the clkd and CKL buffers, the NAND3 and the CKE driver, and the arming
latch next to the DONE pin. The long PMOS M7 (0.3 / 6 µm) stands directly
over its MOS capacitor M9 (2 / 2 µm), across the channel. The taps are
21.36 µm apart, the same as the core's, so the VDD and VSS rails line up when
the two cells are placed on one baseline. The core's outline reaches 0.03 µm
below its substrate tap, so its bottom edge sits 0.03 µm lower than the
clock buffer's when the rails are aligned.

### Ports

Every signal port is a 0.5 µm square Metal3 pad on its track where the
track meets the cell's side, or for the DAC outputs a 0.6 µm wide Metal2 pad
that rises from a drain column of the driver to the top edge. The supply
rails are Metal1 along the whole top and bottom edges. Coordinates are from
the cell's lower-left corner, as the scripts print them in
build/layout.CELL.log.

| Leaf | Port | Layer | Edge | Lower left (µm) | Upper right (µm) |
|---|---|---|---|---|---|
| binmod_dac | Q | Metal3 | west | (0, 5.93) | (0.5, 6.43) |
| binmod_dac | QB | Metal3 | west | (0, 4.91) | (0.5, 5.41) |
| binmod_dac | DACP | Metal2 | north | (2.37, 10.08) | (2.97, 11.68) |
| binmod_dac | DACN | Metal2 | north | (8.04, 10.08) | (8.64, 11.68) |
| binmod_dac | VREF | Metal1 | top rail | (0, 10.28) | (10.71, 11.68) |
| binmod_dac | VSS | Metal1 | bottom rail | (0, 0) | (10.71, 1.0) |
| binmod_clkbuf | CLK | Metal3 | west | (0, 6.40) | (0.5, 6.90) |
| binmod_clkbuf | DONE | Metal3 | east | (28.89, 6.40) | (29.39, 6.90) |
| binmod_clkbuf | CKE | Metal3 | east | (28.89, 7.42) | (29.39, 7.92) |
| binmod_clkbuf | CKL | Metal3 | east | (28.89, 8.44) | (29.39, 8.94) |
| binmod_clkbuf | VDD | Metal1 | top rail | (0, 20.36) | (29.39, 21.76) |
| binmod_clkbuf | VSS | Metal1 | bottom rail | (0, 0) | (29.39, 1.0) |

Note that the DAC's top rail is VREF, so it must never touch the core's VDD
rail when the macro places the two side by side.

### Taps

The substrate tap runs along the whole bottom of each leaf, and the n-well
tap along the whole top. The well stops 0.6 µm short of both sides, so a
neighbour's substrate tap can abut the leaf. `make rules` passes LU.b with
the farthest N+ corner 2.58 µm from a tie in the DAC and 4.58 µm in the
clock buffer.

### Results

`signoff run signoff/binmod_dac.toml -j 2` and `signoff run
signoff/binmod_clkbuf.toml -j 2`, at commit 46063f5, both end SIGNOFF PASS:
KLayout's deck finds no error, netgen matches Magic's extraction to the
schematic, and each leaf's own rows are met at every corner on its
extraction. `make layout` counts 0 Magic DRC errors on both. The scripts
were later rewritten to place and route their own rows, and the GDS of both
leaves stayed identical on every layer (KLayout XOR of the flattened top
cells against the earlier GDS). Both sign-off runs at commit c6eba85 end
SIGNOFF PASS again.

benches/clkbuf_pulse.sp drives two clock buffers from one clock. DONE rises
2 ns after each CLK rise on the first and is held low on the second, whose
pulse is the delay line's own time-out. Each buffer carries what the core
hangs on CKE and CKL: the precharge PMOS and evaluate NMOS gates, the
flip-flop's first clock inverter, and the 46.7 fF and 7.2 fF of wire that
Magic extracts on those nets in the core. Over four cycles the deck checks
one pulse a cycle on each buffer and that DONE ends the first one's pulse.
It prints nothing when a measure finds no value or a check fails (a hand run
with DONE held low on both buffers printed no figure).

| Row (limit) | View | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|---|
| dac_ron (≤ 600 Ω) | extracted | 230.3 | 293.1 | 259.9 | 195.4 |
| timeout_ns (≥ 8 ns) | extracted | 20.22 | 33.02 | 23.01 | 14.10 |
| timeout_ns | schematic | 15.92 | 25.51 | 17.03 | 11.39 |
| done_to_cke_ns (≤ 1 ns) | extracted | 0.300 | 0.438 | 0.436 | 0.211 |
| done_to_cke_ns | schematic | 0.264 | 0.381 | 0.381 | 0.186 |

The schematic figures come from `signoff sim signoff/binmod_CELL.toml BENCH
--corner C --schematic`. The DAC's on-resistance is the same on both views,
because extraction adds only capacitance. The time-out is 24 to 35 %
longer on the extraction. Magic finds about 8 fF of wire on dly (3.7 fF of it
to clkb, 2.2 fF to VSS and 1.3 fF to dlyb), which the long PMOS charges
together with M9.

signoff/binmod.toml now lists both leaves with their layouts and merged
extractions, so every modulator bench simulates them extracted. `signoff
sim signoff/binmod.toml dac_ron --corner tt_1v20_27` gives 230.3 Ω on the
extracted DAC, and `signoff sim signoff/binmod.toml comp_delay --corner
tt_1v20_27` gives 2.377 ns with the extracted core and clock buffer
(2.458 ns at 125 C and 1.08 V), against 2.287 ns with the clock buffer's
schematic in CI's run of f909abc.

### Design failures met

1. The first clock-buffer script packed every track by the left-edge rule,
   which put CKE and DONE on adjacent tracks. Their 0.5 µm edge pads would
   then have stood 0.01 µm apart, and the script stopped on its own check
   before drawing. The script now gives every net its track, with the three
   east ports on every other one of the lowest five.

## Loop filter

binmod_lf is drawn by layout/binmod_lf.tcl with the same procedures from layout/common.tcl (read_subckts, rect, via, tap and finish), and `make layout`, `make rules` and `make pex` cover it beside the core. It reads every strip and cap_cmim size and the length of each resistor chain from build/binmod_lf.spice. The loop-filter notes (Layout) describe its floorplan, ports and results.

Two steps differ from the core. The script places the kit's rppd cells and then writes the GDS flat, because Magic writes the pSD of close strips into the parent cell. The GDS target then runs scripts/add_extblock.py, which adds EXTBlock over every rppd, since Magic writes none and both the kit's deck and Magic's GDS reader need it. A layout without rppd, such as the core's, is left as it is. The filter has no MOS to merge, so build/binmod_lf.pex.spice is Magic's extraction unchanged (`signoff extract`), and binmod.toml names it as the filter's extracted netlist.
