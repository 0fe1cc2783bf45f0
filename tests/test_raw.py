"""The raw reader on synthetic and real ngspice files."""

import shutil
import subprocess

import numpy as np
import pytest

from binmod_meas import MeasureError, raw
from binmod_meas.density import measure
from synthetic import sigma_delta, transient, weighted, write_raw


@pytest.fixture
def columns():
    return transient(sigma_delta(0.3137))


def test_ascii_and_binary_read_the_same(tmp_path, columns):
    binary = raw.read(write_raw(tmp_path / "a.raw", columns, binary=True))
    ascii = raw.read(write_raw(tmp_path / "b.raw", columns, binary=False))
    assert list(binary) == list(ascii) == ["time", "v(clk)", "v(bs)", "v(vdd)"]
    for name in binary:
        assert np.array_equal(binary[name], columns[name])
        assert np.allclose(ascii[name], columns[name], rtol=1e-14, atol=1e-20)


@pytest.mark.parametrize("names", [("time", "clk", "bs", "vdd"), ("TIME", "V(CLK)", "V(BS)", "V(VDD)")])
def test_names_match_with_or_without_v(tmp_path, columns, names):
    renamed = dict(zip(names, columns.values()))
    plot = raw.read(write_raw(tmp_path / "a.raw", renamed))
    for node in ("clk", "bs", "vdd"):
        assert np.array_equal(raw.vector(plot, node, "a.raw"), columns[f"v({node})"])


def test_missing_vector_fails(tmp_path, columns):
    del columns["v(vdd)"]
    plot = raw.read(write_raw(tmp_path / "a.raw", columns))
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        raw.vector(plot, "vdd", "a.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        raw.read(tmp_path / "none.raw")


def test_folder_in_place_of_file_fails(tmp_path):
    (tmp_path / "a.raw").mkdir()
    with pytest.raises(MeasureError, match="can't be read"):
        raw.read(tmp_path / "a.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        raw.read(tmp_path / "a.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, columns, binary):
    path = write_raw(tmp_path / "a.raw", columns, binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 3 // 4])
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_second_plot_fails(tmp_path, columns, binary):
    path = write_raw(tmp_path / "a.raw", columns, binary=binary)
    path.write_bytes(path.read_bytes() * 2)
    with pytest.raises(MeasureError, match="more than one plot"):
        raw.read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: ", b"No. Points: many"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"Flags: real\n", b""),
    (b"Variables:\n", b"Variable list\n"),
    (b"Binary:\n", b"Data:\n"),
    (b"\t2\tv(bs)\tvoltage", b"\tv(bs)"),
])
def test_garbled_header_fails(tmp_path, columns, old, new):
    path = write_raw(tmp_path / "a.raw", columns)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(MeasureError, match="garbled|distinct|truncated"):
        raw.read(path)


def test_random_bytes_fail(tmp_path):
    (tmp_path / "a.raw").write_bytes(np.random.default_rng(7).bytes(4000))
    with pytest.raises(MeasureError, match="garbled"):
        raw.read(tmp_path / "a.raw")


def test_complex_data_fails(tmp_path, columns):
    path = write_raw(tmp_path / "a.raw", columns, flags="complex")
    with pytest.raises(MeasureError, match="holds complex data"):
        raw.read(path)


def test_plot_without_time_fails(tmp_path, columns):
    renamed = {("frequency" if name == "time" else name): values for name, values in columns.items()}
    path = write_raw(tmp_path / "a.raw", renamed)
    with pytest.raises(MeasureError, match="not time"):
        raw.read(path)


def test_ngspice_binary_and_ascii_agree(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "pulses.sp").write_text(
        "clock and a bitstream high one cycle in three\n"
        "vdd vdd 0 1.2\n"
        "vclk clk 0 pulse(0 1.2 125n 1n 1n 249n 500n)\n"
        "vbs bs 0 pulse(0 1.2 378n 1n 1n 499n 1500n)\n"
        ".control\n"
        "tran 10n 160.2u\n"
        "write pulses_binary.raw v(clk) v(bs) v(vdd)\n"
        "set filetype=ascii\n"
        "write pulses_ascii.raw v(clk) v(bs) v(vdd)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", "pulses.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    binary, ascii = raw.read(tmp_path / "pulses_binary.raw"), raw.read(tmp_path / "pulses_ascii.raw")
    assert list(binary) == list(ascii) == ["time", "v(clk)", "v(bs)", "v(vdd)"]
    assert binary["time"][-1] == pytest.approx(160.2e-6)
    assert binary["v(vdd)"] == pytest.approx(1.2)
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-18)

    expected = weighted(np.arange(320) % 3 == 1)
    assert measure(tmp_path / "pulses_binary.raw") == pytest.approx(expected, abs=1e-12)
    assert measure(tmp_path / "pulses_ascii.raw") == pytest.approx(expected, abs=1e-12)
