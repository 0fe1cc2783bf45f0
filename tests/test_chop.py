"""The chopped pair's errors and residual from two phases' ones-densities."""

import json
import sys
from pathlib import Path

import pytest

from binmod_meas import MeasureError
from binmod_meas.density import chop, chop_pair, ideal
from synthetic import sigma_delta, transient, weighted, write_raw


def test_offset_cancels_and_gain_remains():
    # +20 mV converted with an offset of +4.6 mV and a gain error of +1 %
    offset, gain, vin = 0.0046, 1.01, 0.02
    straight = ideal(gain * vin + offset)
    crossed = ideal(-gain * vin + offset)
    figures = chop_pair(straight, crossed, vin)
    assert figures["error_straight_pct"] == pytest.approx((offset + 0.01 * vin) / 2 * 100)
    assert figures["error_crossed_pct"] == pytest.approx((-offset + 0.01 * vin) / 2 * 100)
    assert figures["residual_signed_pct"] == pytest.approx(0.01 * vin / 2 * 100)
    assert figures["residual_pct"] == pytest.approx(0.01)


def test_residual_keeps_its_sign_and_prints_its_size():
    vin = 0.02
    low = chop_pair(ideal(vin) - 0.0004, 1 - ideal(vin) + 0.0002, vin)
    assert low["error_straight_pct"] == pytest.approx(-0.04)
    assert low["error_crossed_pct"] == pytest.approx(-0.02)
    assert low["residual_signed_pct"] == pytest.approx(-0.03)
    assert low["residual_pct"] == pytest.approx(0.03)


def test_uninverted_crossed_phase_shows_as_full_error():
    # a crossed density taken as it is, not as 1 - d, leaves the input in the pair
    vin = 0.02
    figures = chop_pair(ideal(vin), ideal(vin), vin)
    assert figures["residual_signed_pct"] == pytest.approx(-vin / 2 * 100)


@pytest.mark.parametrize("level", [-0.1, 1.5, float("nan")])
def test_density_out_of_range_fails(level):
    with pytest.raises(MeasureError):
        chop_pair(level, 0.49)
    with pytest.raises(MeasureError):
        chop_pair(0.51, level)


def test_phases_read_from_their_folders(tmp_path):
    straight, crossed = sigma_delta(0.5137), sigma_delta(0.4871)
    for phase, bits in (("straight", straight), ("crossed", crossed)):
        (tmp_path / f"chop_{phase}").mkdir()
        write_raw(tmp_path / f"chop_{phase}" / "chop.raw", transient(bits))
    figures = chop(tmp_path)
    assert figures["d_straight"] == pytest.approx(weighted(straight), abs=1e-12)
    assert figures["d_crossed"] == pytest.approx(weighted(crossed), abs=1e-12)
    expected = ((weighted(straight) - 0.51) + (1 - weighted(crossed) - 0.51)) / 2 * 100
    assert figures["residual_signed_pct"] == pytest.approx(expected, abs=1e-9)


def test_missing_phase_fails(tmp_path):
    (tmp_path / "chop_straight").mkdir()
    write_raw(tmp_path / "chop_straight" / "chop.raw", transient(sigma_delta(0.51)))
    with pytest.raises(MeasureError, match="can't be read"):
        chop(tmp_path)


def test_garbled_phase_fails(tmp_path):
    for phase in ("straight", "crossed"):
        (tmp_path / f"chop_{phase}").mkdir()
        write_raw(tmp_path / f"chop_{phase}" / "chop.raw", transient(sigma_delta(0.51)))
    (tmp_path / "chop_crossed" / "chop.raw").write_bytes(b"Title: garbled\n")
    with pytest.raises(MeasureError):
        chop(tmp_path)


# make chop's records

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import chop_records  # noqa: E402
import model_bench  # noqa: E402


def sample(run, seed, log=None, offset=None):
    folder = run / "spec" / chop_records.BENCH / f"tt_1v20_27_sample_{seed}"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "command.log").write_text(log)
    if offset is not None:
        (folder / "parameters.json").write_text(json.dumps({"OFFSET": offset}))
    return folder


def test_half_difference_is_the_offset():
    # +20 mV with an input offset of 3 mV: both phases shift by 0.15 % FS, opposite ways
    pair = chop_pair(ideal(0.023), 1 - ideal(0.017), 0.02)
    assert chop_records.half_difference(pair) == pytest.approx(0.15)
    assert pair["residual_signed_pct"] == pytest.approx(0.0, abs=1e-12)


def test_seed_without_figures_says_why(tmp_path):
    figures = "".join(f"{name} = 0.1\n" for name in chop_records.NEEDED)
    good = sample(tmp_path, 1, figures)
    cut = sample(tmp_path, 2, "c1_straight_mv = 0\nmodel_bench chop: ngspice stopped on chop_crossed\n")
    assert chop_records.seed_figures(good)[0]["resolution_pct"] == 0.1
    values, reason = chop_records.seed_figures(cut)
    assert values is None and "ngspice stopped" in reason
    assert chop_records.seed_figures(sample(tmp_path, 3))[1] == "no command.log"


def test_offsets_from_both_runs_must_agree(tmp_path):
    folders = {1: sample(tmp_path, 1, offset=0.0011), 2: sample(tmp_path, 2)}
    offsets = chop_records.comparator_offsets(folders, {2: -0.0004, 3: 0.0002})
    assert offsets == {1: 0.0011, 2: -0.0004, 3: 0.0002}
    with pytest.raises(chop_records.RecordError, match="seed 1"):
        chop_records.comparator_offsets(folders, {1: 0.0012})


def test_cells_without_the_matrix_fail(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt binmod_core INP INN\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(model_bench.BenchError, match="binmod_inmux"):
        model_bench.macro_cells()
    cells.write_text(cells.read_text() + ".subckt binmod_inmux VIN0P VIN0N\n.ends\n")
    assert model_bench.macro_cells() == cells
