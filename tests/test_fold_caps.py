"""Folding small coupling capacitors of an extraction onto VSS."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import fold_caps  # noqa: E402

NETLIST = """* binmod_lf, extracted by Magic
.subckt binmod_lf INP INN DACP DACN OUTP OUTN VSS
X0 INP net_1 VSS rppd l=58.8u w=0.5u
X1 net_1 x1p VSS rppd l=58.8u w=0.5u
C0 net_1 net_2 0.4f
C1 net_1 VSS 2.5f
C2 x1p x1n 172f
C3 net_1 DACP 0.1f
C4 x1p VSS 0.25f
.ends
"""


def test_small_couplings_land_on_vss(tmp_path):
    kept, folded = fold_caps.fold(NETLIST.splitlines(), 1e-15)
    assert folded == 4
    assert "C2 x1p x1n 172f" in kept
    assert "X1 net_1 x1p VSS rppd l=58.8u w=0.5u" in kept
    grounded = [line.split() for line in kept if line.startswith("Cfold")]
    loads = {words[1]: fold_caps.number(words[3]) for words in grounded}
    assert loads["net_1"] == pytest.approx(3.0e-15)
    assert loads["net_2"] == pytest.approx(0.4e-15)
    assert loads["DACP"] == pytest.approx(0.1e-15)
    assert loads["x1p"] == pytest.approx(0.25e-15)
    assert all(words[2] == "VSS" for words in grounded)
    assert kept[-1] == ".ends"


def test_unreadable_capacitor_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(NETLIST.replace("C0 net_1 net_2 0.4f", "C0 net_1 net_2 fourf"))
    assert fold_caps.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_netlist_cut_inside_a_subckt_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text(NETLIST.replace(".ends\n", ""))
    assert fold_caps.main([str(source), str(tmp_path / "out.spice")]) == 1
