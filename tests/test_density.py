"""Ones-density of one raw file: sampling, window, weights and the checks that void a run."""

import numpy as np
import pytest

from binmod_meas import MeasureError
from binmod_meas.density import measure
from synthetic import PERIOD, sigma_delta, transient, weighted, write_raw


def changes(bits, first, last):
    """Cycles in first..last whose bit differs from the one before."""
    return [n for n in range(first, last + 1) if bits[n] != bits[n - 1]]


@pytest.mark.parametrize("level", [0.3137, 0.5, 0.7071, 0.1234, 0.8819])
def test_sigma_delta_density_is_exact(tmp_path, level):
    bits = sigma_delta(level)
    expected = weighted(bits)
    assert expected == pytest.approx(level, abs=0.003)

    found = measure(write_raw(tmp_path / "a.raw", transient(bits)))
    assert found == pytest.approx(expected, abs=1e-12)


def test_density_follows_supply_level(tmp_path):
    bits = sigma_delta(0.7071)
    for vdd in (1.08, 1.32):
        assert measure(write_raw(tmp_path / f"{vdd}.raw", transient(bits, vdd=vdd))) == pytest.approx(weighted(bits), abs=1e-12)


def test_window_skips_first_64_cycles(tmp_path):
    bits = sigma_delta(0.5)
    bits[:64] = np.arange(64) % 4 == 0
    assert measure(write_raw(tmp_path / "a.raw", transient(bits))) == pytest.approx(0.5, abs=1e-12)


def test_weights_are_triangular(tmp_path):
    # ones only in the first eight cycles of the window: 1 + 2 + ... + 8 of 128 * 129
    bits = np.zeros(320, dtype=bool)
    bits[:32:2] = True
    bits[64:72] = True
    assert measure(write_raw(tmp_path / "a.raw", transient(bits))) == pytest.approx(36 / 16512, abs=1e-12)


def test_supply_ramp_with_early_edges_passes(tmp_path):
    bits = sigma_delta(0.5)
    moved = {n: 2e-9 for n in changes(bits, 1, 20)}
    columns = transient(bits, ramp=5e-6, moved=moved)
    assert measure(write_raw(tmp_path / "a.raw", columns)) == pytest.approx(weighted(bits), abs=1e-12)


def test_toggle_during_supply_ramp_counts(tmp_path):
    # BS is high at rise 1 only, while VDD is near 0.15 V
    bits = sigma_delta(0.5)
    bits[:40] = False
    bits[1] = True
    columns = transient(bits, ramp=5e-6)
    assert columns["v(vdd)"][np.searchsorted(columns["time"], 625e-9)] < 0.2
    assert measure(write_raw(tmp_path / "a.raw", columns)) == pytest.approx(weighted(bits), abs=1e-12)


def test_bs_edge_at_rise_before_window_passes(tmp_path):
    bits = sigma_delta(0.3137)
    cycle = changes(bits, 40, 63)[-1]
    columns = transient(bits, moved={cycle: 1e-9})
    assert measure(write_raw(tmp_path / "a.raw", columns)) == pytest.approx(weighted(bits), abs=1e-12)


@pytest.mark.parametrize("offset", [-4e-9, 0.0, 2e-9, 4.5e-9])
def test_bs_edge_at_rise_in_window_fails(tmp_path, offset):
    bits = sigma_delta(0.3137)
    cycle = changes(bits, 64, 319)[len(changes(bits, 64, 319)) // 2]
    path = write_raw(tmp_path / "a.raw", transient(bits, moved={cycle: offset}))
    with pytest.raises(MeasureError, match=f"CLK rise {cycle} "):
        measure(path)


@pytest.mark.parametrize("offset", [-6e-9, 6e-9])
def test_bs_edge_just_outside_guard_passes(tmp_path, offset):
    bits = sigma_delta(0.3137)
    cycle = changes(bits, 64, 319)[10]
    columns = transient(bits, moved={cycle: offset})

    # a change after the rise is sampled one cycle late
    sampled = bits.copy()
    if offset > 0:
        sampled[cycle] = bits[cycle - 1]
        assert weighted(sampled) != weighted(bits)
    assert measure(write_raw(tmp_path / "a.raw", columns)) == pytest.approx(weighted(sampled), abs=1e-12)


def test_flip_flop_on_rising_edge_fails(tmp_path):
    bits = sigma_delta(0.7071)
    moved = {n: 2e-9 for n in range(1, 320)}
    with pytest.raises(MeasureError, match="swapped clock edge"):
        measure(write_raw(tmp_path / "a.raw", transient(bits, moved=moved)))


@pytest.mark.parametrize("level", [False, True])
def test_bitstream_that_never_toggles_fails(tmp_path, level):
    bits = np.full(320, level)
    with pytest.raises(MeasureError, match="not toggled"):
        measure(write_raw(tmp_path / "a.raw", transient(bits)))


def test_bitstream_that_toggles_late_fails(tmp_path):
    bits = sigma_delta(0.5)
    bits[:33] = False
    with pytest.raises(MeasureError, match="not toggled by cycle 32"):
        measure(write_raw(tmp_path / "a.raw", transient(bits)))


def test_bitstream_that_toggles_at_cycle_32_passes(tmp_path):
    bits = sigma_delta(0.5)
    bits[:32] = False
    bits[32] = True
    assert measure(write_raw(tmp_path / "a.raw", transient(bits))) == pytest.approx(weighted(bits), abs=1e-12)


def test_too_few_rises_fails(tmp_path):
    bits = sigma_delta(0.5)
    with pytest.raises(MeasureError, match="319 CLK rises, 320 needed"):
        measure(write_raw(tmp_path / "a.raw", transient(bits, cycles=319)))


def test_run_ending_at_last_rise_fails(tmp_path):
    bits = sigma_delta(0.5)
    stop = 125e-9 + 319 * PERIOD + 2e-9
    with pytest.raises(MeasureError, match="ns after CLK rise 319"):
        measure(write_raw(tmp_path / "a.raw", transient(bits, stop=stop)))


def test_wrong_clock_period_fails(tmp_path):
    bits = sigma_delta(0.5)
    columns = transient(bits)
    columns["time"] = columns["time"] * 0.5
    with pytest.raises(MeasureError, match="CLK period of 250 ns"):
        measure(write_raw(tmp_path / "a.raw", columns))


def test_clock_glitch_near_top_counts_once(tmp_path):
    bits = sigma_delta(0.3137)
    columns = transient(bits)
    time, clk = columns["time"], columns["v(clk)"]

    # a dip to 0.45 VDD in the middle of every high phase
    rise = 125e-9 + PERIOD * np.arange(320)
    dips = np.concatenate([rise + 100e-9, rise + 101e-9, rise + 102e-9])
    time = np.unique(np.concatenate([time, dips]))
    clk = np.interp(time, columns["time"], clk)
    clk[np.isin(time, rise + 101e-9)] = 0.45 * 1.2
    glitched = {"time": time, "v(clk)": clk, "v(bs)": np.interp(time, columns["time"], columns["v(bs)"]),
                "v(vdd)": np.full(len(time), 1.2)}
    assert measure(write_raw(tmp_path / "a.raw", glitched)) == pytest.approx(weighted(bits), abs=1e-12)
