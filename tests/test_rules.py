"""The project's own LU.b and wide-metal spacing measurement on small layouts."""

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_rule_layouts  # noqa: E402

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def check(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "check_rules.py"), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


def results(lines):
    """Rule id to the text after it, in the printed order; the verdict line is left out."""
    found = {}
    for line in lines[:-1]:
        rule, text = line.split(": ", 1)
        found[rule] = text
    return found


@pytest.fixture
def layout(tmp_path):
    return lambda name: make_rule_layouts.write(tmp_path, name)


# every rule once, in a fixed order, and a verdict

def test_every_rule_is_reported_once(layout):
    code, lines = check(layout("m2_space_024"))
    assert code == 0
    assert list(results(lines)) == RULES
    assert lines[-1].startswith("verdict: PASS")


def test_absent_layers_are_named_not_passed(layout):
    code, lines = check(layout("m2_space_024"))
    found = results(lines)
    assert found["LU.b"] == "no Activ shapes"
    assert found["M3.e"] == "no Metal3 shapes"
    assert found["M1.f"] == "no Metal1 shapes"
    assert found["TM2.bR"] == "no TopMetal2 shapes"
    assert found["M2.e"].startswith("pass (1 Metal2 areas wider than 0.39 um")


def test_nplus_only_inside_nwell_is_not_measured(tmp_path):
    sketch = make_rule_layouts.Sketch()
    sketch.nplus(0, 0, 2, 2)
    sketch.box(make_rule_layouts.NWELL, -1, -1, 3, 3)
    sketch.box(make_rule_layouts.METAL[1], 0, 0, 5, 0.2)
    sketch.write(tmp_path / "well.gds")
    code, lines = check(tmp_path / "well.gds")
    assert code == 0
    assert results(lines)["LU.b"] == "no N+ Activ outside NWell"


# passing layouts

@pytest.mark.parametrize("name, rule", [
    ("lu_tie_15um", "LU.b"),
    ("lu_tie_19p9um", "LU.b"),
    ("lu_diagonal_19p5um", "LU.b"),
    ("lu_nwell_far", "LU.b"),
    ("lu_ring_30um", "LU.b"),
    ("m1_space_022", "M1.e"),
    ("m1_width_030", "M1.e"),
    ("m1_run_1000", "M1.e"),
    ("m1_wide_space_060", "M1.f"),
    ("m1_wide_width_10", "M1.f"),
    ("m1_wide_run_10", "M1.f"),
    ("m2_space_024", "M2.e"),
    ("m2_width_038", "M2.e"),
    ("m3_wide_width_10", "M3.f"),
    ("tm2_space_5", "TM2.bR"),
    ("tm2_width_5", "TM2.bR"),
    ("tm2_run_50", "TM2.bR"),
    ("tm2_inductor", "TM2.bR"),
])
def test_layout_passes(layout, name, rule):
    code, lines = check(layout(name))
    assert code == 0, lines
    assert results(lines)[rule].startswith("pass ("), lines
    assert lines[-1].startswith("verdict: PASS")


# failing layouts: the rule, its count and the worst figure, which comes first

@pytest.mark.parametrize("name, rule, count, worst", [
    ("lu_tie_20p1um", "LU.b", 1, "(22.100, 2.000) 20.10 um from a tie"),
    ("lu_tie_25um", "LU.b", 1, "(27.000, 2.000) 25.00 um from a tie"),
    ("lu_diagonal_20p5um", "LU.b", 1, "(16.496, 16.496) 20.50 um from a tie"),
    ("lu_long_bar", "LU.b", 1, "(33.000, 2.000) 31.00 um from a tie"),
    ("lu_left_worse", "LU.b", 2, "(-30.000, 2.000) 30.00 um from a tie"),
    ("lu_right_worse", "LU.b", 2, "(32.000, 2.000) 30.00 um from a tie"),
    ("lu_ring_60um", "LU.b", 1, "(33.000, 33.000) 29.00 um from a tie"),
    ("lu_pplus_in_nwell", "LU.b", 1, "(8.000, 1.000) with no tie in the layout"),
    ("lu_no_psd", "LU.b", 2, "(1.000, 1.000) with no tie in the layout"),
    ("lu_subcell", "LU.b", 1, "(102.000, 42.000) 107.70 um from a tie"),
    ("m1_space_020", "M1.e", 1, "0.200 um at (4.500, 0.600)"),
    ("m1_width_031", "M1.e", 1, "0.200 um at"),
    ("m1_run_1100", "M1.e", 1, "0.200 um at"),
    ("m1_above_worse", "M1.e", 2, "0.190 um at (4.500, 0.595)"),
    ("m1_below_worse", "M1.e", 2, "0.190 um at (14.500, -0.095)"),
    ("m1_wide_space_050", "M1.f", 1, "0.500 um at"),
    ("m2_space_023", "M2.e", 1, "0.230 um at"),
    ("m3_space_023", "M3.e", 1, "0.230 um at"),
    ("m4_space_023", "M4.e", 1, "0.230 um at"),
    ("m5_space_023", "M5.e", 1, "0.230 um at"),
    ("m3_wide_space_050", "M3.f", 1, "0.500 um at"),
    ("tm2_space_4", "TM2.bR", 1, "4.000 um at (32.000, 8.000)"),
])
def test_layout_fails(layout, name, rule, count, worst):
    code, lines = check(layout(name))
    assert code == 1, lines
    found = results(lines)
    assert found[rule].startswith(f"FAIL, {count} violations"), lines
    first = found[rule].split(": ", 1)[1].split("; ")[0]
    assert first.startswith(worst), lines
    assert [other for other, text in found.items() if text.startswith("FAIL")] == [rule]
    assert lines[-1].startswith(f"verdict: FAIL ({rule})")


@pytest.mark.parametrize("name, corner", [
    ("lu_tie_15um", 15.0),
    ("lu_tie_19p9um", 19.9),
    ("lu_diagonal_19p5um", 19.5),
    ("lu_nwell_far", 17.0),
    ("lu_ring_30um", 14.0),
])
def test_farthest_nplus_corner(layout, name, corner):
    text = results(check(layout(name))[1])["LU.b"]
    assert text.endswith(f"farthest N+ corner {corner:.2f} um)"), text


def test_top_cell_is_chosen(layout):
    path = layout("two_tops")
    assert check(path)[0] == 2
    code, lines = check(path, "--top", "case")
    assert code == 0
    assert results(lines)["LU.b"].startswith("pass (1 N+ areas")


# layouts that can't be measured

def test_missing_gds(tmp_path):
    code, lines = check(tmp_path / "nothing.gds")
    assert code == 2
    assert lines[0].startswith("error: cannot read")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert check(path)[0] == 2


def test_truncated_gds(tmp_path, layout):
    whole = layout("lu_tie_15um").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert check(path)[0] == 2


def test_unknown_top_cell(layout):
    code, lines = check(layout("lu_tie_15um"), "--top", "nocell")
    assert code == 2
    assert "nocell" in lines[0]


def test_no_shape_on_a_measured_layer(layout):
    code, lines = check(layout("unused_layer"))
    assert code == 2
    assert lines[-1].startswith("verdict: ERROR")
