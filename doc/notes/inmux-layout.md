# Input switch matrix layout

binmod_inmux is drawn by layout/binmod_inmux.tcl, which `make layout` runs
like the other leaves. Every size comes from build/binmod_inmux.spice, and
the script uses the two-row procedures of layout/common.tcl unchanged. The
cell measures 104.2 by 51.25 µm (5,346 µm² by signoff's count).

## Floorplan

The matrix is three two-row strips stacked in one column. Each strip is the
same kind of strip as the DAC and the clock buffer: NMOS below, PMOS above,
Metal3 tracks between their gate contacts. Because common.tcl puts the tracks
at fixed heights, each strip is drawn in a sub-cell of its own
(binmod_inmux_decoder, binmod_inmux_gates23, binmod_inmux_gates01), and the
top cell stacks them and draws the wires between them.

| Strip, bottom to top | y (µm) | Contents |
|---|---|---|
| Decoder | 0 to 13.59 | the 8 NAND3 and inverters, the 3 input inverters, 10 tracks |
| Gates of channels 2 and 3, upside down | 12.19 to 32.22 | 8 transmission gates, 14 tracks |
| Gates of channels 0 and 1 | 31.22 to 51.25 | 8 transmission gates, 14 tracks |

The middle strip is placed upside down, so it shares its n-well tap with the
decoder and its substrate tap with the top strip. The bottom substrate tap is
the VSS rail, as in the other leaves, and the top n-well tap is VDD.

Each gate strip holds 8 PMOS of 16 fingers (101 µm of row) and 8 NMOS of 8
fingers (55 µm). The NMOS of channels 0 and 1 stand at the west end of their
row and those of channels 2 and 3 at the east end. The decoder's groups sit
under the half of each NMOS row that is empty: the groups of channels 2 and
3 in the west, those of channels 0 and 1 in the east, and the input
inverters between them. Each enable (en0s … en3x and their _b nets) leaves
its driver's drain on a Metal5 column and drops onto its own track in the
strip it drives, where no NMOS stands below. Metal5 is used for nothing else
in the cell.

INP and INN climb on Metal4 from the middle strip's tracks, past the top
strip's tracks, to the north edge at x = 102.0 and 102.7 µm, east of every
NMOS. No other Metal4 lies above them, so the macro can carry them straight
up to the filter.

## Matching

In each channel the gates from VINkP to INP and to INN stand side by side,
and the gates from VINkN are their mirror image, so the two straight gates
are the outer pair and the two crossed gates the inner pair. The PMOS row
repeats the NMOS row's order. Both phases therefore see the same devices
and the same wiring on INP and INN. From Magic's extraction (the pex run
below), INP carries 363.2 fF of wiring and INN 364.1 fF, with 31.8 fF
between them. The channel pins carry 62 to 100 fF each, the largest
difference within a channel being 14 fF (VIN3P against VIN3N), which is
harmless behind a 1 kΩ source.

Ties: every NMOS row lies beside a substrate tap and every PMOS row beside
an n-well tap. The project's rule script finds every N+ area within 4.6 µm
of a substrate tie (LU.b).

## Ports

| Port | Edge | Layer | Place (µm from the lower-left corner) |
|---|---|---|---|
| VIN0P, VIN0N, VIN1P, VIN1N | east | Metal3, 0.5 µm pads | y = 42.72, 41.70, 40.68, 39.66 (lower edges) |
| VIN2P, VIN2N, VIN3P, VIN3N | east | Metal3, 0.5 µm pads | y = 23.28, 22.26, 21.24, 20.22 (lower edges) |
| INP, INN | north | Metal4, 0.3 µm wide | x = 101.85 and 102.55 (left edges) |
| SEL0, SEL1, CHOP | south | Metal4, 0.3 µm wide | x = 1.75, 2.45 and 3.15 (left edges) |
| VDD | north | Metal1 rail | y = 49.85 to 51.25, full width |
| VSS | south | Metal1 rail | y = 0 to 1.0, full width |

VDD can also be reached from the west edge on the Metal2 strap at x = 0 to
0.6 µm, which runs from y = 12.19 to the top. The VSS strap beside it
(x = 0.9 to 1.5 µm) joins the bottom rail to the middle one and is not a pin.

## Size against the corner

The macro leaves a corner of about 106 by 23.5 µm east of the DAC. The
matrix does not fit in it, and it is taller rather than wider. In one row
of that height the strips can hold about 100 µm of NMOS and 100 µm of PMOS,
but the gates alone need 110 µm of NMOS and 203 µm of PMOS, and the decoder
88 µm and 60 µm more. Three strips are the fewest that hold the PMOS within
the width. With the matrix's VSS rail on the macro's row line, the
filter and the DACP and DACN runs along its lower edge must move up by about
27 µm, which adds about 8,200 µm² to the macro (about 0.110 mm² against 0.12).

A lower cell would need PMOS with fewer, wider fingers or a decoder drawn
apart from the strip procedures. Neither was tried.

## Results

| Check | Result | Run |
|---|---|---|
| Magic DRC (full rules) | 0 errors | `make build/binmod_inmux.gds`, build/layout.binmod_inmux.log |
| Kit's KLayout DRC deck | no violation | `signoff run signoff/binmod_inmux.toml --only drc,lvs,pex --out build/signoff/inmuxlay.run` |
| LVS (Magic and netgen) | 102 devices and 15 ports match | same run |
| Extraction, capacitance only | 1283 fF of wiring | same run |
| Rule script | LU.b and the wide-metal rules pass | `python3 scripts/check_rules.py build/binmod_inmux.gds --top binmod_inmux` |

The chop_residual bench uses build/binmod_inmux.pex.spice (`make pex`), Magic's
netlist with each device's 8 or 16 fingers merged into m copies (454
fingers in 102 devices).

## Failures

| Failure | Cause | Fix |
|---|---|---|
| 24 Magic DRC errors, M3.d (Metal3 minimum area), on the first build | In each decoder group the inverter's NMOS and PMOS drains stand one over the other, so the en track was a 0.4 µm stub of 0.12 µm² | A track shorter than 0.5 µm is drawn 0.5 µm long |
