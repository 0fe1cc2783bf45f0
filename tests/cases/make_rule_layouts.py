"""Writes small GDS layouts, one per case, for the tests of scripts/check_rules.py."""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


class Sketch:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)

    def write(self, path):
        self.layout.write(str(path))


# latch-up: a 2 by 2 um tie at the origin, and N+ whose farthest corner is a
# given distance from it

def nplus_beside_tie(farthest, size=2.0):
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.nplus(2 + farthest - size, 0, 2 + farthest, size)
    return sketch


def nplus_diagonal(farthest, size=0.5):
    corner = 2 + farthest / math.sqrt(2)
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.nplus(corner - size, corner - size, corner, corner)
    return sketch


def nplus_on_both_sides(left, right):
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.nplus(-left, 0, 2 - left, 2)
    sketch.nplus(right, 0, 2 + right, 2)
    return sketch


def nplus_in_tie_ring(hole):
    sketch = Sketch()
    outer = db.DBox(0, 0, hole + 4, hole + 4)
    ring = db.Region(outer.to_itype(0.001)) - db.Region(outer.enlarged(-2, -2).to_itype(0.001))
    sketch.top.shapes(sketch.layout.layer(*ACTIV)).insert(ring)
    sketch.top.shapes(sketch.layout.layer(*PSD)).insert(ring.sized(200))
    middle = outer.center()
    sketch.nplus(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1)
    return sketch


def long_nplus_bar():
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.nplus(3, 0, 33, 2)
    return sketch


def nplus_in_nwell_far():
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.nplus(17, 0, 19, 2)
    sketch.nplus(50, 0, 52, 2)
    sketch.box(NWELL, 48, -2, 54, 4)
    return sketch


def pplus_in_nwell_only():
    sketch = Sketch()
    sketch.tie(0, 0, 2, 2)
    sketch.box(NWELL, -3, -3, 5, 5)
    sketch.nplus(7, 0, 9, 2)
    return sketch


def activ_without_psd():
    sketch = Sketch()
    sketch.nplus(0, 0, 2, 2)
    sketch.nplus(7, 0, 9, 2)
    return sketch


def far_nplus_in_subcell():
    sketch = Sketch("core")
    sketch.tie(0, 0, 2, 2)
    device = sketch.layout.create_cell("device")
    sketch.nplus(0, 0, 2, 2, cell=device)
    sketch.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(100.0, 40.0)))
    return sketch


def two_top_cells():
    sketch = nplus_beside_tie(15)
    other = sketch.layout.create_cell("spare")
    sketch.nplus(0, 0, 2, 2, cell=other)
    return sketch


# wide metal: a wide line along x at y = 0 and a neighbour above it over the run

def metal_pair(layer, width, run, space, length=None, neighbour=0.2):
    length = length or run + 4
    sketch = Sketch()
    sketch.box(layer, 0, 0, length, width)
    start = (length - run) / 2
    sketch.box(layer, start, width + space, start + run, width + space + neighbour)
    return sketch


def metal1_spaces_on_both_sides(above, below):
    sketch = Sketch()
    layer = METAL[1]
    sketch.box(layer, 0, 0, 20, 0.5)
    sketch.box(layer, 2, 0.5 + above, 7, 0.7 + above)
    sketch.box(layer, 12, -0.2 - below, 17, -below)
    return sketch


def metal1_pair(width=0.5, run=5.0, space=0.2):
    return metal_pair(METAL[1], width, run, space)


def metal_n_pair(number, width=0.4, run=5.0, space=0.23):
    return metal_pair(METAL[number], width, run, space)


def topmetal2_pair(width=6.0, run=60.0, space=4.0, inductor=False):
    sketch = metal_pair(TOPMETAL2, width, run, space, neighbour=2.0)
    if inductor:
        sketch.box(IND, -1, -1, run + 5, width + space + 3)
    return sketch


def only_unused_layer():
    sketch = Sketch()
    sketch.box((99, 0), 0, 0, 5, 5)
    return sketch


CASES = {
    "lu_tie_15um": lambda: nplus_beside_tie(15),
    "lu_tie_19p9um": lambda: nplus_beside_tie(19.9),
    "lu_tie_20p1um": lambda: nplus_beside_tie(20.1),
    "lu_tie_25um": lambda: nplus_beside_tie(25),
    "lu_diagonal_19p5um": lambda: nplus_diagonal(19.5),
    "lu_diagonal_20p5um": lambda: nplus_diagonal(20.5),
    "lu_left_worse": lambda: nplus_on_both_sides(30, 25),
    "lu_right_worse": lambda: nplus_on_both_sides(25, 30),
    "lu_long_bar": long_nplus_bar,
    "lu_ring_30um": lambda: nplus_in_tie_ring(30),
    "lu_ring_60um": lambda: nplus_in_tie_ring(60),
    "lu_nwell_far": nplus_in_nwell_far,
    "lu_pplus_in_nwell": pplus_in_nwell_only,
    "lu_no_psd": activ_without_psd,
    "lu_subcell": far_nplus_in_subcell,
    "two_tops": two_top_cells,
    "m1_space_020": lambda: metal1_pair(space=0.20),
    "m1_space_022": lambda: metal1_pair(space=0.22),
    "m1_above_worse": lambda: metal1_spaces_on_both_sides(0.19, 0.21),
    "m1_below_worse": lambda: metal1_spaces_on_both_sides(0.21, 0.19),
    "m1_width_030": lambda: metal1_pair(width=0.30),
    "m1_width_031": lambda: metal1_pair(width=0.31),
    "m1_run_1000": lambda: metal1_pair(run=1.0),
    "m1_run_1100": lambda: metal1_pair(run=1.1),
    "m1_wide_space_050": lambda: metal1_pair(width=12, run=12, space=0.5),
    "m1_wide_space_060": lambda: metal1_pair(width=12, run=12, space=0.6),
    "m1_wide_width_10": lambda: metal1_pair(width=10, run=12, space=0.5),
    "m1_wide_run_10": lambda: metal1_pair(width=12, run=10, space=0.5),
    "m2_space_023": lambda: metal_n_pair(2),
    "m3_space_023": lambda: metal_n_pair(3),
    "m4_space_023": lambda: metal_n_pair(4),
    "m5_space_023": lambda: metal_n_pair(5),
    "m2_space_024": lambda: metal_n_pair(2, space=0.24),
    "m2_width_038": lambda: metal_n_pair(2, width=0.38),
    "m3_wide_space_050": lambda: metal_n_pair(3, width=12, run=12, space=0.5),
    "m3_wide_width_10": lambda: metal_n_pair(3, width=10, run=12, space=0.5),
    "tm2_space_4": lambda: topmetal2_pair(),
    "tm2_space_5": lambda: topmetal2_pair(space=5.0),
    "tm2_width_5": lambda: topmetal2_pair(width=5.0),
    "tm2_run_50": lambda: topmetal2_pair(run=50.0),
    "tm2_inductor": lambda: topmetal2_pair(inductor=True),
    "unused_layer": only_unused_layer,
}


def write(folder, name):
    path = Path(folder) / f"{name}.gds"
    CASES[name]().write(path)
    return path


if __name__ == "__main__":
    for case in CASES:
        print(write(sys.argv[1], case))
