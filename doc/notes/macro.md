# Macro layout

The binmod macro is 304.1 by 360.5 µm, 0.1096 mm², against the 0.12 mm² of
the architecture's Area budget. layout/binmod_macro.tcl reads the GDS of the
five drawn leaves, places them and draws the wires between them, the supply
straps and the 16 pins. `make layout` runs it after the leaves and writes
build/binmod_macro.gds and Magic's LEF abstract, build/binmod_macro.lef.
doc/binmod_layout.png is a picture of the GDS (doc/layout_png.py draws it).

![binmod macro](../binmod_layout.png)

## Floorplan

The loop filter (300.1 by 304.6 µm, nearly all of it the 120 pF of cap_cmim)
fills the top. Under it a single row holds, west to east, the clock buffer,
the core, the DAC and the input switch matrix, with their substrate rails on
one line. The matrix (104.5 by 51.4 µm) stands 1 µm from the east edge and is
the tallest leaf of the row, so it sets the filter's height: the filter sits
2.5 µm above the matrix's top, which leaves room for the DACP and DACN runs
between them. West of the matrix the channel between the row and the filter
is 30 µm tall and carries the VDD strap, the filter's outputs over their VSS
plate, and the DAC's two outputs.

The plan left a corner of 110 by 28 µm for the matrix. Its 16 gates of
32/64 µm at 0.35 µm and its decoder need three two-row strips, which do not
fit in 28 µm (input matrix layout notes, Size against the corner), so the
filter moved up by 27.25 µm and the macro grew by 8,300 µm², from 0.1014 to
0.1096 mm².

The core sits with its centre midway between the filter's OUTP and OUTN
ports, so that each filter output climbs straight down to its own tap on the
core's input track, 1.2 µm either side of the centre.

## Wires between the leaves

| Net | Route | Shielding and matching |
|---|---|---|
| OUTP, OUTN (x2) | Metal5 from a via stack on the core's INP and INN tracks straight up to the filter, 2.4 µm apart, about 16 µm long | VSS lines on Metal5 at the centre and 2.4 µm either side of it, a VSS plate on Metal4 under both from above the core's own Metal4 to under the filter, so CKE, DONE and the other tracks of the upper row see ground; mirror images of each other |
| CKE, CKL, DONE | Metal3 out of the clock buffer, Metal4 up in the 3.2 µm gap, east over the core's upper row at y = 12.3 to 13.5 µm (core coordinates), down to each one's track | west of x = -40 µm in core coordinates, about 39 µm from the x2 wires |
| Q (BS), QB | Metal3 out of the core's east end, Metal4 down in the 2.6 µm gap, Metal3 into the DAC; Q goes on down to the BS pin | east of the core, away from x2 |
| DACP, DACN | Metal4 up about 40 µm out of the DAC, Metal3 east about 92 µm along the filter's lower edge, 0.6 and 1.6 µm above the matrix, Metal4 up into the filter | parallel, 136 and 133 µm long |
| INP, INN (VINP, VINN of the modulator) | Metal4 up from the matrix's north edge, east of the filter, then the filter pads' Metal2 west into the pads | parallel, 0.7 µm apart, about 9 µm each |
| VIN0P … VIN3N | Metal3 from the matrix's east edge to the macro's edge, 1 µm | in the matrix's pin order |
| SEL0, SEL1, CHOP | Metal4 down from the matrix's south edge across the VSS strap to the south edge, 2 µm | |

## Supplies and pins

VSS runs under the whole width on Metal1 and Metal2 (2 µm) and reaches into
each leaf's substrate rail, and up the west edge (3 µm) to the filter's rail.
VDD runs above the clock buffer and the core on Metal1 and Metal2 (2 µm),
and Metal1 reaches down into both n-well taps, not across the core's upper
corners, which are substrate taps. The Metal2 part goes on east over the DAC
to the matrix's VDD strap on its west edge. VREF leaves the DAC's rail on a
1 µm Metal3 strap.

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
| VIN0P, VIN0N | east | Metal3 | (303.64, 44.72), (303.64, 43.70) | input, analog |
| VIN1P, VIN1N | east | Metal3 | (303.64, 42.68), (303.64, 41.66) | input, analog |
| VIN2P, VIN2N | east | Metal3 | (303.64, 25.28), (303.64, 24.26) | input, analog |
| VIN3P, VIN3N | east | Metal3 | (303.64, 23.24), (303.64, 22.22) | input, analog |
| SEL0, SEL1, CHOP | south | Metal4 | (200.56, 0), (201.26, 0), (201.96, 0) | input |
| CLK | west | Metal3 | (0, 8.40) | input |
| BS | south | Metal4 | (180.46, 0) | output |
| VDD | west | Metal3 | (0, 24.96) | power |
| VREF | south | Metal3 | (193.80, 0) | power |
| VSS | south and west | Metal2 | (0, 0) | ground |

Every pin is 0.5 µm deep, and the channel pins and the selects are 0.5 and
0.3 µm wide. The LEF is Magic's `lef write -hide -pinonly`: each pin is its labelled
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

In CI's run of cdcea68 (`.ci/run` in a fresh clone, README), `signoff run
signoff/binmod_macro.toml` ended SIGNOFF PASS: KLayout's DRC deck found nothing,
netgen matched the flattened macro to build/binmod_macro.spice, the merged
and reduced extraction held its share of Magic's wiring capacitance, and the
LEF has its 16 pins on the macro's metal with every other shape under an
obstruction.

The power deck runs the macro's extraction with channel 0 selected at
+100 mV, straight, and the other channels at the 0.6 V common mode through
1 kΩ. At 0 V a noiseless loop from a balanced start sits in its 0101 idle
tone and reads exactly 0.5 whatever the wiring adds, so the earlier row at
0 V could not see a clock or Q edge coupled onto x2. At +100 mV the
noiseless model moves by 0.002544 in density for 5 mV (0.549721 at +100 mV
and 0.552265 at +105 mV, against the ideal 0.0025; studies/macro_input.py
on the model fitted at tt_1v20_27), so an error in the wiring shows in the
density.

| Figure | Value | View |
|---|---|---|
| Power from VDD and VREF (µW) | 12.63 (VDD 11.09, VREF 1.54) | extracted macro |
| Ones-density at +100 mV | 0.549419 | extracted macro |
| Ones-density error at +100 mV (% FS) | 0.058, against 0.25 | extracted macro |
| CPU of the deck (min) | 22.27, with every core busy | |

The matrix and its decoder are static in this run, and the macro draws
12.63 µW where it drew 12.64 µW at 0 V without the matrix, within the
12.7 µW of the architecture's Power budget.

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
