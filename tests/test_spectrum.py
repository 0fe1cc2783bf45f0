"""SNDR of model bitstreams: known spectra, the tone rule and bad bit files."""

import numpy as np
import pytest

from binmod_meas import MeasureError
from binmod_meas.spectrum import band_top, bits_to_volts, read_bits, sndr

POINTS = 65536
BIN = 19


def tone(points=POINTS, bin_=BIN):
    return np.sin(2 * np.pi * bin_ * np.arange(points) / points)


def test_square_wave_bitstream():
    # A square wave has only odd harmonics, at 1/3, 1/5, ... of the fundamental.
    # The third (bin 57) is in band and the fifth (bin 95) is not, so the SNDR
    # is 20 log10(3). Half the bins or power in place of amplitude would miss.
    bits = tone() >= 0
    assert sndr(bits_to_volts(bits), BIN) == pytest.approx(20 * np.log10(3), abs=0.05)


def test_harmonic_counts():
    signal = tone() + 1e-3 * tone(bin_=3 * BIN) + 1e-4 * tone(bin_=2 * BIN)
    expected = -10 * np.log10(1e-6 + 1e-8)
    assert sndr(signal, BIN) == pytest.approx(expected, abs=0.05)


def test_white_noise_in_band():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    signal = 0.5 * tone() + rng.normal(0.0, sigma, POINTS)

    # in-band share of white noise: (top + 1) of the POINTS / 2 bins
    noise = sigma**2 * (band_top(POINTS) + 1) / (POINTS / 2)
    expected = 10 * np.log10(0.5**2 / 2 / noise)
    assert sndr(signal, BIN) == pytest.approx(expected, abs=0.5)


def test_third_harmonic_out_of_band_is_refused():
    # bin 32 (976.6 Hz) puts its third harmonic at 2.93 kHz
    with pytest.raises(MeasureError, match="third harmonic"):
        sndr(tone(bin_=32), 32)


def test_incoherent_tone_is_refused():
    with pytest.raises(MeasureError, match="coherent"):
        sndr(tone(bin_=20), 20)


def test_bits_read_back(tmp_path):
    path = tmp_path / "a.bits"
    path.write_text("0110\n")
    assert list(read_bits(path, 4)) == [0, 1, 1, 0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("01x1\n", "besides 0 and 1"),
    ("0120\n", "besides 0 and 1"),
    ("011\n", "3 bits, 4 expected"),
    ("01101\n", "5 bits, 4 expected"),
])
def test_bad_bits_fail(tmp_path, text, message):
    path = tmp_path / "a.bits"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_bits(path, 4)


def test_missing_bits_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_bits(tmp_path / "none.bits", 4)
