# Macro layout

The binmod macro is 304.1 by 333.2 µm, 0.1014 mm², against the 0.12 mm² of
the architecture's Area budget. layout/binmod.tcl reads the GDS of the four
drawn leaves, places them and draws the wires between them, the supply straps
and the seven pins. `make layout` runs it after the leaves and writes
build/binmod.gds and Magic's LEF abstract, build/binmod.lef. doc/binmod_layout.png
is a picture of the GDS (doc/layout_png.py draws it).

![binmod macro](../binmod_layout.png)

## Floorplan

The loop filter (300.1 by 304.6 µm, nearly all of it the 120 pF of cap_cmim)
fills the top. Under it a single row holds, west to east, the clock buffer,
the core and the DAC, with their substrate rails on one line. A 4.7 µm
channel between the row and the filter carries the VDD strap and the filter's
outputs. The row ends at x = 193 µm, so the 110 by 28 µm corner east of the
DAC is empty. It lies between the filter's INP and INN and the VINP and VINN
pins, and it is kept for the input switches of the chopped and multiplexed
modes (architecture, Later: the two modes).

The core sits with its centre midway between the filter's OUTP and OUTN
ports, so that each filter output climbs straight down to its own tap on the
core's input track, 1.2 µm either side of the centre.

## Wires between the leaves

| Net | Route | Shielding and matching |
|---|---|---|
| OUTP, OUTN (x2) | Metal5 from a via stack on the core's INP and INN tracks straight up to the filter, 2.4 µm apart, about 16 µm long | VSS lines on Metal5 at the centre and 2.4 µm either side of it, a VSS plate on Metal4 under both from above the core's own Metal4 to under the filter, so CKE, DONE and the other tracks of the upper row see ground; mirror images of each other |
| CKE, CKL, DONE | Metal3 out of the clock buffer, Metal4 up in the 3.2 µm gap, east over the core's upper row at y = 12.3 to 13.5 µm (core coordinates), down to each one's track | west of x = -40 µm in core coordinates, about 39 µm from the x2 wires |
| Q (BS), QB | Metal3 out of the core's east end, Metal4 down in the 2.6 µm gap, Metal3 into the DAC; Q goes on down to the BS pin | east of the core, away from x2 |
| DACP, DACN | Metal2 up out of the DAC, Metal3 east beside the filter's lower edge, Metal4 up into the filter | parallel, about 106 µm each, within 3.5 µm of each other |
| VINP, VINN | Metal3 out of the filter's east edge, Metal4 down, Metal3 to the east edge | parallel, 1.2 µm apart |

## Supplies and pins

VSS runs under the whole width on Metal1 and Metal2 (2 µm) and reaches into
each leaf's substrate rail, and up the west edge (3 µm) to the filter's rail.
VDD runs above the clock buffer and the core on Metal1 and Metal2 (2 µm),
and Metal1 reaches down into both n-well taps, not across the core's upper
corners, which are substrate taps. VREF leaves the DAC's rail on a 1 µm
Metal3 strap.

The first 20 µs of the power deck on the macro's extraction at tt_1v20_27
(a hand run of benches/power.sp on the macro's extraction from CI's run of
a3121a0, with `wrdata` of the two supply currents, outside CI) gave a peak of 2.61 mA from VDD, against a mean of 9.2 µA, and a peak of 0.93 mA from
VREF. The VDD strap carries that peak on 2 µm of Metal1 and 2 µm of Metal2
in parallel, about 0.65 mA a µm of width on each, and the VREF strap
carries 0.93 mA on 1 µm of Metal3. The kit's
current-density limits are in its process specification, a PDF that could
not be read on this machine, so the widths were not checked against them.

| Pin | Edge | Layer | Place (µm, lower left) | Direction |
|---|---|---|---|---|
| VINP | east | Metal3 | (303.77, 15.80) | input |
| VINN | east | Metal3 | (303.77, 12.80) | input |
| CLK | west | Metal3 | (0, 8.40) | input |
| BS | south | Metal4 | (180.49, 0) | output |
| VDD | west | Metal3 | (0, 24.96) | power |
| VREF | south | Metal3 | (193.83, 0) | power |
| VSS | south and west | Metal2 | (0, 0) | ground |

The LEF is Magic's `lef write -hide -pinonly`: each pin is its labelled
rectangle on the edge and every other shape is an obstruction.

## Checks

The script ends by counting Magic's DRC errors on the macro, and `make
layout` fails unless the count is zero. Magic flags MIM.e around the
filter's cap_cmim units when it reads them back from the filter's GDS, where
TopMetal1 comes in apart from the MIM layer (248 flags). It does not flag
them on the filter as drawn, and the macro draws no MIM or TopMetal1 of its
own, so the script prints those flags on a line of their own and leaves them
out of the count. The kit's KLayout deck, run by `signoff run
signoff/binmod_macro.toml`, judges the whole macro, and so does the rule
script (`make rules`: LU.b and the wide-metal spacing).

## Results

In CI's run of bd8ea02 (`.ci/run` in a fresh clone, README), `signoff run
signoff/binmod_macro.toml` ended SIGNOFF PASS: KLayout's DRC deck found
nothing, netgen matched the flattened macro to build/binmod.spice, the
merged extraction held its share of Magic's 3,922 fF of wiring, and the LEF
has its seven pins on the macro's metal with every other shape under an
obstruction. Its power deck at tt_1v20_27 on the merged extraction gave
12.64 µW (VDD 11.08, VREF 1.56), well within the 80 µW row but 0.14 µW
over the 12.5 µW target of the architecture's Power budget, and a ones-density of exactly 0.5
at 0 V, so the project's row of 0.25 % FS sees no clock or Q edge on x2. The
deck took 14.13 min of CPU with every core busy.

## Design failures met

- **The filter's strips lost their pSD.** The first macro read the filter's
  GDS as editable cells, like the other leaves. Magic then wrote each rppd
  strip again from its own device type, with pSD around each strip but not
  between close strips, and EXTBlock no longer covered every strip. The
  extraction saw part of the strips as poly wire, so LVS found VINP and VINN
  shorted. The filter is now read with `gds readonly true` and goes out
  unchanged.
- **VINP and VINN shorted.** Both input wires came down on Metal4 at the
  same x, 1.5 µm east of the filter. They now come down 1.2 µm apart.
- **M4.b at the x2 taps.** The square 0.4 µm Metal4 pad of the via to Metal5
  came within 0.175 µm of the core's Metal4 stubs at ±1.575 µm. The pad is now
  0.21 µm wide and 0.7 µm tall, which keeps the minimum area.
