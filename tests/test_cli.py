"""The command line that the benches' post steps run."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from binmod_meas.__main__ import main
from synthetic import sigma_delta, transient, weighted, write_raw

ROOT = Path(__file__).resolve().parent.parent


def bench_folder(folder, levels, **options):
    """Raw files named after levels' keys, each a sigma-delta at its ones-density; returns the exact densities."""
    exact = {}
    for name, level in levels.items():
        bits = sigma_delta(level)
        (folder / f"{name}.raw").parent.mkdir(parents=True, exist_ok=True)
        write_raw(folder / f"{name}.raw", transient(bits, **options.get(name, {})))
        exact[name] = weighted(bits)
    return exact


def density_runs(folder, low, middle, high, **options):
    """The density bench's three run folders; returns the exact densities by tag."""
    levels = {f"density_{tag}/density": level for tag, level in (("m400", low), ("0", middle), ("p400", high))}
    exact = bench_folder(folder, levels, **{f"density_{tag}/density": value for tag, value in options.items()})
    return {name.split("/")[0][len("density_"):]: value for name, value in exact.items()}


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    assert all(len(line) == 2 for line in lines), text
    return {name: float(value) for name, value in lines}


def run(capsys, *argv):
    code = main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("low, high", [(0.304, 0.688), (0.288, 0.696)])
def test_density_error_is_the_worst_of_three(tmp_path, capsys, low, high):
    exact = density_runs(tmp_path, low, 0.5011, high)
    worst = max(abs(exact["m400"] - 0.3), abs(exact["0"] - 0.5), abs(exact["p400"] - 0.7))
    assert 1.0 < worst * 100 < 1.3

    code, out, err = run(capsys, "density", str(tmp_path))
    assert (code, err) == (0, "")
    found = figures(out)
    assert list(found) == ["d_m400", "d_0", "d_p400", "error_pct", "error_0_pct"]
    for tag in ("m400", "0", "p400"):
        assert found[f"d_{tag}"] == pytest.approx(exact[tag], rel=1e-5)
    assert found["error_pct"] == pytest.approx(worst * 100, rel=1e-5)
    assert found["error_0_pct"] == pytest.approx(abs(exact["0"] - 0.5) * 100, rel=1e-5)


def test_start_up_error_after_supply_ramp(tmp_path, capsys):
    exact = density_runs(tmp_path, 0.3, 0.4913, 0.7, **{"0": {"ramp": 5e-6}})
    code, out, err = run(capsys, "density", str(tmp_path))
    assert (code, err) == (0, "")
    found = figures(out)
    assert found["d_0"] == pytest.approx(exact["0"], rel=1e-5)
    assert found["error_0_pct"] == pytest.approx(abs(exact["0"] - 0.5) * 100, rel=1e-5)
    assert 0.5 < found["error_0_pct"] < 1.2


@pytest.mark.parametrize("low, high", [(0.7021, 0.7093), (0.7093, 0.7021)])
def test_density_shift_in_either_direction(tmp_path, capsys, low, high):
    exact = bench_folder(tmp_path, {"shift_low": low, "shift_high": high},
                         shift_low={"vdd": 1.08}, shift_high={"vdd": 1.32})
    code, out, err = run(capsys, "density_shift", str(tmp_path))
    assert (code, err) == (0, "")
    found = figures(out)
    assert list(found) == ["d_low", "d_high", "shift_pct"]
    assert found["d_low"] == pytest.approx(exact["shift_low"], rel=1e-5)
    assert found["d_high"] == pytest.approx(exact["shift_high"], rel=1e-5)
    assert found["shift_pct"] == pytest.approx(abs(exact["shift_high"] - exact["shift_low"]) * 100, rel=1e-5)
    assert 0.5 < found["shift_pct"] < 0.9


def test_macro_density_at_0v(tmp_path, capsys):
    exact = bench_folder(tmp_path, {"density_0": 0.4986})
    code, out, err = run(capsys, "density_0", str(tmp_path))
    assert (code, err) == (0, "")
    found = figures(out)
    assert list(found) == ["d_0", "error_0_pct"]
    assert found["d_0"] == pytest.approx(exact["density_0"], rel=1e-5)
    assert found["error_0_pct"] == pytest.approx(abs(exact["density_0"] - 0.5) * 100, rel=1e-5)


def test_one_bad_file_prints_no_figure(tmp_path, capsys):
    density_runs(tmp_path, 0.3, 0.5, 0.7, p400={"cycles": 300})
    code, out, err = run(capsys, "density", str(tmp_path))
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and "density.raw" in err and "ends early" in err


def test_missing_file_prints_no_figure(tmp_path, capsys):
    density_runs(tmp_path, 0.3, 0.5, 0.7)
    (tmp_path / "density_0" / "density.raw").unlink()
    code, out, err = run(capsys, "density", str(tmp_path))
    assert (code, out) == (1, "")
    assert err.count("\n") == 1 and "density.raw" in err


def test_unknown_bench_is_a_usage_error(tmp_path, capsys):
    code, out, err = run(capsys, "startup", str(tmp_path))
    assert (code, out) == (2, "")
    assert "usage" in err


def test_folder_comes_from_signoff_dir(tmp_path, capsys, monkeypatch):
    exact = bench_folder(tmp_path, {"density_0": 0.5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(capsys, "density_0")
    assert (code, err) == (0, "")
    assert figures(out)["d_0"] == pytest.approx(exact["density_0"], rel=1e-5)

    monkeypatch.delenv("SIGNOFF_DIR")
    code, out, err = run(capsys, "density_0")
    assert (code, out) == (2, "")
    assert "SIGNOFF_DIR" in err


def test_post_command_as_signoff_runs_it(tmp_path):
    exact = bench_folder(tmp_path, {"density_0": 0.5})
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "binmod_meas", "density_0"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stderr) == (0, "")
    assert figures(done.stdout)["d_0"] == pytest.approx(exact["density_0"], rel=1e-5)

    (tmp_path / "density_0.raw").write_bytes((tmp_path / "density_0.raw").read_bytes()[:5000])
    done = subprocess.run([sys.executable, "-m", "binmod_meas", "density_0"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.count("\n") == 1 and "truncated" in done.stderr
